# Agoria

Agoria is a 1.0 GHz transmit clock for a serial-link PHY on SKY130 (1.8 V ±5 %, -40 to 125 °C). It is a
ring-oscillator injection-locked clock multiplier that takes a 100 MHz reference to 0.8, 1.0 or 1.2 GHz
(N = 8, 10, 12). Narrow pulses made from the reference realign a three-stage differential ring once per
reference cycle, so the ring's own phase noise is filtered above a few megahertz. A slow digital
frequency-tracking loop (FTL) keeps the ring's free-running frequency at N times the reference. It skips
one pulse in G and compares the ring edge just before the next injection, the optimal edge, with the
reference. A delay loop (DLL) holds the delayed reference on that edge, and both loops share one
detector and one delay line, so their offsets cancel. A fallback mode tracks at the first edge after
injection instead, for comparison.

```
 ref 100 MHz ──► dcdl ──┬── refd ─────────────────────────────────────────► bbpd ◄── fb ──┐
                  ▲     └── refi (tap 18) ──┬──► pulsegen ── inj, inj_pd ──► dco     ▲      │
                  │                         └──► pulsegen (replica) ─► outbuf ─ repinj│      │
                  │                                            out000, out180 ──► outbuf ──► clk_out
                  │                                                                   └─ fb ─┤
                  │                                                           divider ◄──────┘
                  └── coarse, fine ◄─── agoria_ctrl (SystemVerilog, 100 MHz) ◄── early, div
                                             └──► band, fine, en_short, en_pd, width ──► dco, pulsegen
```

## Results

Every figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. The DCO is drawn (layout/dco.py), and every bench that holds it simulates its
extracted netlist, capacitance only. The other blocks are schematics with junction areas and
estimated wire loads. Model figures are the sampled loop model with parameters from block runs at the
same corner. The figures come from one clean-clone run of `.ci/run` at commit f35cb09 on this
machine (8 cores), which ended `SIGNOFF PASS` for signoff/dco.toml and `SIGNOFF OPEN` for
signoff/agoria.toml (wall time and CPU below). The commits after it change documents only.

| Row | Limit | Figure | Run, view |
|---|---|---|---|
| Lock on transistors (refd against the optimal edge, worst held cycle) | 50 ps | 20.07 ps tt, 17.55 ps ss, 15.39 ps ff | `loop` bench, all-transistor run after the settling run, extracted DCO |
| Reference spur, N = 10, optimal-edge mode | -35 dBc | -55.24 dBc tt, -61.37 dBc ss, -54.86 dBc ff | `loop` bench, all-transistor run, extracted DCO |
| Injection lock range, N = 12, one pulse in four skipped, smaller side | 0.5 % | 0.905 % tt, 0.779 % ss, 1.354 % ff | `injection` bench, extracted DCO |
| Supply-induced jitter, 10 mV at 5 MHz, worst N | 80 ps | 78.67 ps tt, 83.64 ps ss, 80.11 ps ff (missed at ss and ff, on signoff/pending) | `supply` bench, settled lock, extracted DCO |
| Range, highest frequency (extracted DCO alone) | 1.2 GHz | 1.3142 GHz least (ff_n40C_1v89, -40 C), 1.3425 GHz most (tt_025C_1v80, 125 C) | `dco` bench of signoff/dco.toml (band 0 at fine 255), extracted DCO |
| Range and band overlap | 0.8 and 1.2 GHz, 3 % | see doc/datasheet.rst | `dco` bench, extracted DCO, -40 and 125 C |
| Analog power at 1.2 GHz | 12 mW | 8.278 mW tt | `power` bench, extracted DCO |
| Logic power, and the total | 12 mW in all | 4.433 mW logic, 12.711 mW in all (goal missed, on signoff/pending) | `flow` bench, routed logic at typical Liberty, default activity; `power` bench |
| Lock time from cold start, N = 12 | 40 us | 32.32 us tt, 35.26 us ss, 31.56 us ff | `model` bench, RTL under cocotb against the model |
| Tracking bandwidth, worst N | 1 MHz | 0.3056 MHz tt, 0.2599 MHz ss, 0.1459 MHz ff | `model` bench, model |
| Phase margin, worse of the two loops, worst N | 60 deg | 77.38 deg tt, 74.48 deg ss, 85.40 deg ff | `model` bench, model |
| Integrated jitter, 10 kHz to 50 MHz, worst N | 8 ps | 4.597 ps tt, 4.876 ps ss, 6.211 ps ff | `model` bench, model estimate |
| Model against transistors, 100 ps phase step | 20 % | 8.9 % tt, 4.7 % ss, 4.0 % ff | `loop` bench step runs, extracted DCO against model |
| Model against transistors, 0.2 % frequency step | 20 % | 13.9 % tt, 4.0 % ss, 6.6 % ff | `loop` bench step runs, extracted DCO against model |
| Logic slack, slow and fast corners, 5 % derate | 0 ns | 0.0345 ns (hold at ff_n40C_1v95; setup 0.1336 ns at ss_100C_1v60) | `flow` bench, stock OpenROAD flow |
| Routing and DRC violations | 0 | 0 routing, 0 antenna nets, 0 KLayout DRC markers | `flow` bench |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0 tt, 0 tt (listed misses apart) | `logic` bench, Icarus and cocotb around the model |
| Injection timing after calibration, 8 mismatch samples | 15 ps | not in CI (see signoff/pending) | `make timing`, extracted DCO |

Both modes side by side (N = 12 lock time, worst N otherwise):

| Figure | Optimal-edge mode | Fallback mode | Run, view |
|---|---|---|---|
| Lock time from cold start | 32.32 us tt, 35.26 us ss, 31.56 us ff | 33.69 us tt, 33.95 us ss, 33.49 us ff | `model` bench, model |
| Integrated jitter estimate | 4.597 ps tt, 4.876 ps ss, 6.211 ps ff | 4.597 ps tt, 4.876 ps ss, 6.211 ps ff | `model` bench, model estimate |
| Supply-induced jitter | 78.67 ps tt, 83.64 ps ss, 80.11 ps ff | 78.02 ps tt, 83.15 ps ss, 80.11 ps ff | `supply` bench, extracted DCO |
| Reference spur, N = 10 | -55.24 dBc tt, -61.37 dBc ss, -54.86 dBc ff | -46.23 dBc tt | `loop` bench; `loop_fallback` outside CI, in the clean-clone run of commit c0913e6 (refi on tap 16); extracted DCO |

The loop bench runs the two-run form at every corner. Block runs at the corner find the preset codes
and fit a behavioural ring and divider. The settling run holds that ring and divider, every other
block on transistors and the logic co-simulated in Icarus, and starts with refd 200 ps late. It runs
until both loops are in their fine gear with the DCO code steady for a gating window (64 cycles at
most). The all-transistor runs then continue from its last state, with the logic's registers restored
and every oscillator node started from a settled run.

The rows that are not met, with their best figures, and every part not built yet are listed in
[signoff/pending](signoff/pending), which CI prints. Not met today: the supply-induced jitter at the
slow and fast corners (83.64 and 80.11 ps against 80), the injection timing row (its bench runs
outside CI), and the total power goal. The supply bench now holds each code at a settled lock
before its ripple run, so its figures are the ring's own.

CPU of each bench in that run, as each bench logged it (a corner each, tt, ss, ff), with every
ngspice process of both configurations sharing one slot a core:

| Bench | CPU minutes | Budget a corner |
|---|---|---|
| loop | 22.9, 17.6, 28.2 | 20 |
| supply | 15.1, 16.4, 16.6 | 12 |
| injection | 5.5, 4.9, 6.3 | 8 |
| model | 4.7, 4.3, 7.1 | 6 |
| dco, range rows (two temperatures a corner) | 4.4, 4.3, 4.3 | 5 |
| dco, drawn DCO alone (two temperatures a corner) | 1.0, 0.9, 1.0 | |
| power (typical corner only) | 4.6 | 3 |
| flow (no corner) | 9.7 | 10 |

The whole run took 33 minutes of wall time and 206 CPU minutes, the planted faults' reruns, the
set-up and the tests included. That is still above the 200 CPU minutes that a machine of 2 cores needs
to finish inside CI's 120 minutes (ci-time on signoff/pending).

![Lock transient](doc/lock_transient.png)

![DCO tuning](doc/dco_tuning.png)

![DCO layout](doc/layout.png)

## Getting started

On a fresh machine of this project's kind, two commands do all the set-up:

```
make loop    # the loop at the typical corner in the two-run form; prints lock_error_ps and spur_dbc
make test    # unit tests of the measurement code and the model, Icarus and cocotb logic benches
```

Both create a Python environment in build/venv from requirements.txt on first use, and `make loop`
draws and extracts the DCO first. On the extracted DCO the loop bench logged 23 CPU minutes at tt in the
CI run above, and its three all-transistor runs go side by side. `make test` takes under a minute. `make dco CORNER=ss_125C_1v71` runs the DCO
range bench at one corner, and `make signoff` runs the whole sign-off. `make layout` draws the DCO
into build/layout/dco.gds and `make layout-extracted` extracts it for the benches (CI does both before
sign-off). `make flow` runs the logic through the stock OpenROAD flow. Longer runs are kept outside CI
and their results are recorded in doc/runs/: `make loop-full` (the whole 100-cycle run on
transistors), `make loop-step` (the 0.2 % reference frequency step), `make loop-fallback` (the
fallback-mode loop at one corner), `make timing` (injection timing
with eight mismatch samples) and `make crossings` (each block's shortest bench at the corner
crossings).

The project needs these tools, which the machine provides: ngspice 45 with XSPICE d_cosim for Icarus,
Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Magic, Netgen, KLayout, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run signoff/agoria.toml` judges every row of the specification at every corner, and
`signoff run signoff/dco.toml` judges the drawn DCO (DRC, LVS and its range on the extracted netlist). Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is
on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top-level wiring agoria.spice |
| rtl/ | the control logic, agoria_ctrl and its modules |
| bench/ | sign-off command benches (loop, injection, model, supply, dco, power, flow, timing), their block runs, the co-simulation wrapper and the behavioural ring of the settling run, and the configurations run outside CI (timing.toml, crossings.toml) |
| layout/ | the DCO's klayout.db layout script, its plot and the folding of the extracted netlist |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow on sky130hd, and its run script |
| tb/ | Icarus benches of the logic and the cocotb bench that closes its loops around the model |
| model/ | the sampled loop model, its linear analysis and jitter estimate, and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, plots and the run records of the long runs (doc/runs/) |
| tests/ | unit tests, with written inputs in tests/cases/ and planted faults in tests/faults/ |

See [doc/datasheet.rst](doc/datasheet.rst) for the blocks' figures, [doc/design_review.rst](doc/design_review.rst)
for the review of the plan, and [doc/design-notes.rst](doc/design-notes.rst) for the failures met.
