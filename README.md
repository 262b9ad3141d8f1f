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
                                             └──► band, fine, settle, en_short, en_pd, width ──► dco, pulsegen
```

## Results

Every figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. The DCO is drawn (layout/dco.py), and every bench that holds it simulates its
extracted netlist, capacitance only. The other blocks are schematics with junction areas and
estimated wire loads. Model figures are the sampled loop model with parameters from block runs at the
same corner. The figures come from one clean-clone run of `.ci/run` at commit e215c9c on this
machine (8 cores). It ended `SIGNOFF PASS` for signoff/dco.toml and `SIGNOFF OPEN` for
signoff/agoria.toml (every failure on the pending list, every planted fault caught), with exit
status 0 (wall time and CPU below).

The DCO's current source and fine DAC are units of w = 1.68, l = 4 (5400 source units, DAC bits of
3 x 2^k units steered at their drains between the ring supply and a dump node), and the source gate
is tied to vbp through a kit xhigh_po resistor, which with the gate's own 340 pF puts the filter's
corner at 4.7 to 6.6 kHz. The logic's `settle` output bypasses the resistor during a 3 us start-up.
A small lvt device beside the bias core's resistor-side device flattens the current's process shape
to +5 % at ss and -4 % at ff against tt (operating points of the bias schematic), about what the
ring itself needs, so the band ladder keeps
its place where slow devices meet low passives or fast devices meet high ones. The band search may
end in band 0 or 15, and raises range_fail only when the fine code cannot reach the target there.
At those crossings the range keeps 7.4 % below 0.8 GHz and 8.0 % above 1.2 GHz (`dco` bench,
extracted DCO), and the logic's cold start locks at N = 8, 10 and 12 (RTL against the model with
each crossing's DCO ladder), in the crossing runs build/b1 recorded in doc/runs/crossings.rst. See
[doc/datasheet.rst](doc/datasheet.rst) for the blocks.

| Row | Limit | Figure | Run, view |
|---|---|---|---|
| Lock on transistors (refd against the optimal edge, worst held cycle) | 50 ps | 23.42 ps tt, 20.52 ps ss, 14.28 ps ff | `loop` bench, all-transistor run after the settling run, extracted DCO |
| Reference spur, N = 10, optimal-edge mode | -35 dBc | -38.55 dBc tt, -40.40 dBc ss, -50.08 dBc ff (the -45 dBc stretch row missed at tt and ss) | `loop` bench, all-transistor run, extracted DCO |
| Injection lock range, N = 12, one pulse in four skipped, smaller side | 0.5 % | 1.033 % tt, 0.940 % ss, 1.232 % ff | `injection` bench, held runs, extracted DCO |
| Injected edge's move beyond a one-LSB code step's own share, N = 12 and 8 | 5 ps | 8.1 ps tt, 6.9 ps ss, 10.2 ps ff (missed, on signoff/pending) | `injection` bench, code-step runs, extracted DCO |
| Supply-induced jitter, 10 mV at 5 MHz, worst N | 80 ps | 42.95 ps tt (N = 8), 54.36 ps ss (N = 10), 32.72 ps ff (N = 12) | `supply` bench, settled lock, extracted DCO |
| Range, lowest frequency, -40 and 125 C | 0.8 GHz | 0.6972 GHz at most (ff_n40C_1v89, -40 C); 0.7451 GHz at most over the crossings (crossing runs build/b1, outside CI) | `dco` bench, extracted DCO |
| Range, highest frequency, -40 and 125 C | 1.2 GHz | 1.3445 GHz at least (ss_125C_1v71, 125 C), the same in signoff/dco.toml; 1.2954 GHz at least over the crossings (crossing runs build/b1, outside CI) | `dco` bench, extracted DCO |
| Least overlap of adjacent bands, -40 and 125 C | 3 % | 4.064 % (ss_125C_1v71, 125 C); 3.883 % over the crossings (crossing runs build/b1, outside CI) | `dco` bench, extracted DCO |
| Range ends with mismatch, 8 samples at ss and ff | 0.8 and 1.2 GHz | lowest frequency 0.7327 GHz at most (ff_n40C_1v89), highest 1.3093 GHz at least (ss_125C_1v71) | `dco_mismatch` bench, extracted DCO |
| Analog power at 1.2 GHz | 12 mW | 9.060 mW tt | `power` bench, extracted DCO |
| Logic power, and the total | 12 mW in all | 4.446 mW logic, 13.506 mW in all (goal missed, on signoff/pending) | `flow` bench, routed logic at typical Liberty, default activity; `power` bench |
| Lock time from cold start, N = 12 | 40 us | 34.28 us tt, 34.72 us ss, 33.30 us ff | `model` bench, RTL under cocotb against the model, 3 us start-up |
| Tracking bandwidth, worst N | 1 MHz | 0.6181 MHz tt, 0.4079 MHz ss, 0.8215 MHz ff | `model` bench, model |
| Phase margin, worse of the two loops, worst N | 60 deg | 69.47 deg tt, 68.46 deg ss, 72.16 deg ff | `model` bench, model |
| Integrated jitter, 10 kHz to 50 MHz, worst N | 8 ps | 4.799 ps tt, 4.851 ps ss, 5.126 ps ff | `model` bench, model estimate |
| Model against transistors, 100 ps phase step | 20 % | 1.8 % tt, 15.3 % ss, 3.5 % ff | `loop` bench step runs, extracted DCO against model |
| Model against transistors, 0.2 % frequency step | 20 % | 4.4 % tt, 16.7 % ss, 4.5 % ff | `loop` bench step runs, extracted DCO against model |
| Logic slack, slow and fast corners, 5 % derate | 0 ns | 0.0339 ns (hold at ff_n40C_1v95; setup 0.1406 ns at ss_100C_1v60) | `flow` bench, stock OpenROAD flow |
| Routing and DRC violations | 0 | 0 routing, 0 antenna nets, 0 KLayout DRC markers | `flow` bench |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0 tt, 0 tt (listed misses apart) | `logic` bench, Icarus and cocotb around the model |
| Drawn DCO, DRC and LVS | 0, match | no violation; 361 devices and 26 ports match | signoff/dco.toml, drawn DCO |
| Injection timing after calibration, 8 mismatch samples | 15 ps | not in CI (see signoff/pending) | `make timing` |

Both modes side by side (N = 12 lock time, worst N otherwise):

| Figure | Optimal-edge mode | Fallback mode | Run, view |
|---|---|---|---|
| Lock time from cold start | 34.28 us tt, 34.72 us ss, 33.30 us ff | 35.57 us tt, 35.97 us ss, 34.59 us ff | `model` bench, model |
| Integrated jitter estimate | 4.799 ps tt, 4.851 ps ss, 5.126 ps ff | 4.799 ps tt, 4.851 ps ss, 5.126 ps ff | `model` bench, model estimate |
| Supply-induced jitter | 42.95 ps tt (N = 8), 54.36 ps ss (N = 10), 32.72 ps ff (N = 12) | 46.71 ps tt, 61.19 ps ss, 37.97 ps ff | `supply` bench, extracted DCO |
| Reference spur, N = 10 | -38.55 dBc tt, -40.40 dBc ss, -50.08 dBc ff | not run on the rebuilt DCO | `loop` bench, extracted DCO; `make loop-fallback` runs outside CI |

The loop bench runs the two-run form at every corner. Block runs at the corner find the preset codes
and fit a behavioural ring and divider. The settling run holds that ring and divider, every other
block on transistors and the logic co-simulated in Icarus, and starts with refd 200 ps late. It runs
until both loops are in their fine gear with the DCO code steady for a gating window (64 cycles at
most). The all-transistor runs then continue from its last state, with the logic's registers restored
and every oscillator node, the DCO's source gate and dump node among them, started from a settled
run.

Every row that is not met, with its best figure, and every part not finished stands in
[signoff/pending](signoff/pending), which CI prints. Not met in this run:

- the code step in injection lock, 8.1, 6.9 and 10.2 ps at tt, ss and ff against 5 ps (one phase
  kick in the cycle of the step, against 212.7 ps at tt on the former DCO)
- the injection timing row, whose bench runs outside CI and has not run on the rebuilt DCO and bias
- the total power goal, 13.506 mW against 12 mW

Also open on that list:

- the timing bench, built and run on the former drawn DCO but kept outside CI for its cost
  (4.1 to 8.1 CPU minutes a sample)
- the long loop runs (`make loop-full` failed in its analysis, `make loop-step` has not run)
- the injection and replica paths run, which stops at its first time point at slow devices with low
  passives and 125 C
- the pulse, power and model benches at the crossings on this DCO and bias, and the loop, supply
  and timing benches, which are not run there
- the delay line's margin around the optimal and fallback edges at tt, N = 8 and at ff (design
  review R2)
- the detector's offset in place, from 11 ps before to 8 ps after the injected edge
- the supply bench's cost, 22.6 to 36.5 CPU minutes a corner against 12
- the fallback-mode loop, which runs outside CI and has not run on the rebuilt DCO
- CI's CPU time (below)
- two logic bench cases that declare lock while the ring flips between its edges
- the settling run's hand-off check (design review L12) and its settled window (L13)
- the charge that settle's fall leaves on the source gate, up to 0.12 % of frequency for the
  filter's 22 to 28 us
- mismatch of multiplied devices, which only the dco benches draw by the kit's mult
- the bias's mismatch at the crossings, where eight samples hold the range but three sigma comes
  within about 1 % of the bottom's 7.4 % (design review R21)
- the source's output conductance at ss, -40 C and 1.71 V, 0.22 /V (design review R18)
- the frequency loop's dither, 4.8 to 5.1 ps rms against its 3 ps share, so that the jitter
  estimate misses its 5 ps goal at ff (5.126 ps) while the 8 ps row holds


CPU of each bench in that run, as each bench logged it (a corner each, tt, ss, ff), with every
ngspice process of both configurations sharing one slot a core:

| Bench | CPU minutes | Budget a corner |
|---|---|---|
| loop | 29.7, 25.3, 40.3 | 20 |
| supply | 22.6, 28.0, 36.5 | 12 |
| injection | 11.6, 9.5, 11.9 | 8 |
| model (its `cpu total`, no budget line) | 6.0, 5.7, 11.8 | 6 |
| dco, range rows (-40 and 125 C) | 2.4 and 1.9, 2.1 and 2.0, 2.2 and 2.0 | 5 |
| dco_mismatch (eight samples at ss and at ff) | 3.0 ss, 3.3 ff | 1 a sample |
| dco of signoff/dco.toml, drawn DCO alone (-40 and 125 C) | 0.5, 0.5, 0.5 | |
| power (typical corner only) | 5.3 | 3 |
| flow (no corner) | 10.3 | 10 |
| logic (no corner, cocotb cases) | 1.6 | |
| planted faults: model rerun | 5.5, 5.3, 11.5 | |
| planted faults: power and logic reruns | 4.9, 1.6 | |

The whole run took 50.0 minutes of wall time (2999 s) and 315.4 CPU minutes (user 311.4, sys
4.1), the set-up, layout, tests, both configurations and the planted faults' reruns included. The
benches' own logs above add up to about 305 CPU minutes. That is well over the 200 CPU minutes that
a machine of 2 cores needs to finish inside CI's 120 minutes, and over the 30 minutes of wall time
that CI aims at on 8 cores (ci-time on signoff/pending). The loop, supply and injection benches are
over their budgets at every corner.

![Lock transient](doc/lock_transient.png)

The lock transient is the loop bench's settling run and all-transistor run at the typical corner,
and the tuning plot the dco bench at tt, -40 C, both from the CI run of commit e215c9c (extracted
DCO), drawn by `make plots`' scripts (bench/plot_loop.py, bench/plot_dco.py).

![DCO tuning](doc/dco_tuning.png)

![DCO layout](doc/layout.png)

## Getting started

On a fresh machine of this project's kind, two commands do all the set-up:

```
make loop    # the loop at the typical corner in the two-run form; prints lock_error_ps and spur_dbc
make test    # unit tests of the measurement code and the model, Icarus and cocotb logic benches
```

Both create a Python environment in build/venv from requirements.txt on first use, and `make loop`
draws and extracts the DCO first. On the extracted DCO the loop bench logged 32.3 CPU minutes at tt
in the CI run above, and its three all-transistor runs go side by side. `make test` takes under a
minute. `make dco CORNER=ss_125C_1v71` runs the DCO range bench at one corner, and `make signoff`
runs the whole sign-off. `make layout` draws the DCO into build/layout/dco.gds and
`make layout-extracted` extracts it for the benches (CI does both before sign-off).
`make layout-coupling` prints each code step's kick on the extracted DCO's source gate. `make flow`
runs the logic through the stock OpenROAD flow.

Longer runs are kept outside CI and their results are recorded in doc/runs/: `make loop-full` (the
whole 100-cycle run on transistors), `make loop-step` (the 0.2 % reference frequency step),
`make loop-fallback` (the fallback-mode loop at one corner), `make timing` (injection timing with
eight mismatch samples), `make crossings` (each block's shortest bench at the corner crossings, and the logic's cold start
at N = 8, 10 and 12 with each crossing's DCO ladder) and
`make startup` (the start-up on transistors at ss, 1.71 V and -40 C, from enable through the band
search, with the logic in Icarus). The start-up run checks that the DCO's source gate has settled
when the logic drops `settle`, the top level's port after `enable` that bypasses the gate's filter
during start-up. Benches that start from an operating point or a stored state hold `settle` low,
and the loop bench's co-simulated runs take it from the logic like every other code line.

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
| bench/ | sign-off command benches (loop, injection, model, supply, dco, power, flow, timing, startup), their block runs, the co-simulation wrappers and the behavioural ring of the settling run, and the configurations run outside CI (timing.toml, crossings.toml, startup.toml, loop_fallback.toml) |
| layout/ | the DCO's klayout.db layout script, its plot, the folding of the extracted netlist and the source gate's coupling check |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow on sky130hd, and its run script |
| tb/ | Icarus benches of the logic and the cocotb bench that closes its loops around the model |
| model/ | the sampled loop model, its linear analysis and jitter estimate, and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, plots and the run records of the long runs (doc/runs/) |
| tests/ | unit tests, with written inputs in tests/cases/ and planted faults in tests/faults/ |

See [doc/datasheet.rst](doc/datasheet.rst) for the blocks' figures, [doc/design_review.rst](doc/design_review.rst)
for the review of the plan, and [doc/design-notes.rst](doc/design-notes.rst) for the failures met.
