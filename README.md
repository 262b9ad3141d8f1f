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
                  ▲     └── refi (tap 16) ──┬──► pulsegen ── inj, inj_pd ──► dco     ▲      │
                  │                         └──► pulsegen (replica) ─► outbuf ─ repinj│      │
                  │                                            out000, out180 ──► outbuf ──► clk_out
                  │                                                                   └─ fb ─┤
                  │                                                           divider ◄──────┘
                  └── coarse, fine ◄─── agoria_ctrl (SystemVerilog, 100 MHz) ◄── early, div
                                             └──► band, fine, en_short, en_pd, width ──► dco, pulsegen
```

## Results

Every figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. No layout is drawn yet, so every transistor figure below is from schematics with
junction areas and estimated wire loads. Model figures are the sampled loop model with parameters
from schematic block runs at the same corner. The figures come from one `signoff run` of
signoff/agoria.toml on a clean clone (72 minutes on 8 cores), except where a row says otherwise.

| Row | Limit | Figure | Run, view |
|---|---|---|---|
| Lock on transistors (refd against the optimal edge, worst of 17 held cycles) | 50 ps | 46.75 ps tt, 30.65 ps ss; no figure at ff (the settling run ends before the frequency loop settles, and the held run fails its drift check) | `loop` bench, all-transistor run after the settling run, schematic |
| Reference spur, N = 10, optimal-edge mode | -35 dBc | -45.84 dBc tt, -43.56 dBc ss; no figure at ff | `loop` bench, all-transistor run, schematic |
| Injection lock range, N = 12, one pulse in four skipped, smaller side | 0.5 % | 1.373 % tt, 1.002 % ss, 1.616 % ff | `injection` bench, schematic |
| Supply-induced jitter, 10 mV at 5 MHz, worst N | 80 ps | 62.16 ps tt, 66.42 ps ff; no figure at ss (the bench stops in a lock run) | `supply` bench, schematic |
| Range, lowest and highest frequency | 0.8 and 1.2 GHz | 0.568 to 0.735 GHz and 1.416 to 1.487 GHz over the three corners at -40 and 125 C | `dco` bench, schematic |
| Least band overlap | 3 % | 3.95 % (ss_125C_1v71, 125 C) | `dco` bench, schematic |
| Analog power at 1.2 GHz | 12 mW | 7.09 mW | `power` bench, tt_025C_1v80, schematic |
| Lock time from cold start, N = 12 | 40 us | 27.4 us tt, 34.2 us ss, 29.8 us ff | `model` bench, RTL under cocotb against the model |
| Tracking bandwidth, worst N | 1 MHz | 0.49 MHz tt, 0.37 MHz ss, 0.51 MHz ff | `model` bench, model |
| Phase margin, worst N | 60 deg | 96.3 deg tt, 93.7 deg ss, 98.0 deg ff | `model` bench, model |
| Integrated jitter, 10 kHz to 50 MHz, worst N | 8 ps | 9.9 ps tt, 9.2 ps ss, 10.5 ps ff, missed (estimate) | `model` bench, model estimate |
| Model against transistors, 100 ps phase step | 20 % | 4.4 % tt, 14.0 % ss; no figure at ff | `loop` bench step runs, schematic against model |
| Model against transistors, frequency step | 20 % | 23.9 % tt, 71.4 % ss, missed | `loop` bench step runs, schematic against model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | `logic` bench, Icarus and cocotb around the model |
| Injection timing, logic slack and routing | | not measured yet | see signoff/pending |

Both modes side by side (N = 12 lock time, worst N otherwise):

| Figure | Optimal-edge mode | Fallback mode | Run, view |
|---|---|---|---|
| Lock time from cold start | 27.4 us tt, 34.2 us ss, 29.8 us ff | 28.5 us tt, 29.0 us ss, 27.4 us ff | `model` bench, model |
| Integrated jitter estimate | 9.9 ps tt, 9.2 ps ss, 10.5 ps ff | 9.9 ps tt, 9.2 ps ss, 12.4 ps ff | `model` bench, model estimate |
| Supply-induced jitter | 62.16 ps tt, 66.42 ps ff | 86.66 ps tt (N = 8), 67.33 ps ff (N = 12) | `supply` bench, schematic |
| Reference spur, N = 10 | -45.84 dBc tt, -43.56 dBc ss | not run (the fallback loop bench is not built) | `loop` bench, schematic |

The loop bench runs the two-run form at every corner. Block runs at the corner find the preset codes
and fit a behavioural ring and divider. The settling run holds that ring and divider, every other
block on transistors and the logic co-simulated in Icarus, and starts with refd 200 ps late. At the
typical corner it settles within 10 ps in about 14 reference cycles (plot below). The all-transistor
runs then continue from its last state, with the logic's registers restored and every oscillator
node started from a settled run. The transistor ring's optimal edge sits 30 to 45 ps earlier than
the behavioural ring's, which shows as the step at the hand-off (dashed line), and the delay loop then
walks refd back at its fractional step, so the lock error is set by that first held cycle. The bench
costs 33 to 46 CPU minutes a corner.

Rows that are not met are listed with their best figures in signoff/pending: lock and spur at the
fast corner, the model's agreement on a frequency step, integrated jitter, supply-induced jitter at
the slow corner, injection timing and the logic's slack and routing.

![Lock transient](doc/lock_transient.png)

![DCO tuning](doc/dco_tuning.png)

Rows that are not met yet, and every part of the specification not built yet, are listed in
[signoff/pending](signoff/pending), which CI prints.

## Getting started

On a fresh machine of this project's kind, two commands do all the set-up:

```
make loop    # the loop at the typical corner in the two-run form; prints lock_error_ps and spur_dbc
make test    # unit tests of the measurement code and the model, Icarus and cocotb logic benches
```

Both create a Python environment in build/venv from requirements.txt on first use. `make loop` takes
about 45 CPU minutes, about 30 minutes on an idle machine of 8 cores, because its three all-transistor
runs go side by side. `make test` takes under a minute. `make dco CORNER=ss_125C_1v71` runs the DCO
range bench at one corner, and `make signoff` runs the whole sign-off. `make loop-full` (the whole
100-cycle run on transistors) and `make loop-step` (the 0.2 % reference frequency step) are long runs
kept outside CI.

The project needs these tools, which the machine provides: ngspice 45 with XSPICE d_cosim for Icarus,
Icarus Verilog 13, Yosys with read_slang, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command. `signoff run signoff/agoria.toml` judges every row of the specification at every corner. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is
on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top-level wiring agoria.spice |
| rtl/ | the control logic, agoria_ctrl and its modules |
| bench/ | sign-off command benches (loop, injection, model, supply, dco, power), their block runs, the co-simulation wrapper and the behavioural ring of the settling run |
| tb/ | Icarus benches of the logic and the cocotb bench that closes its loops around the model |
| model/ | the sampled loop model, its linear analysis and jitter estimate, and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review and plots |
| tests/ | unit tests, with written inputs in tests/cases/ and planted faults in tests/faults/ |

See [doc/datasheet.rst](doc/datasheet.rst) for the blocks' figures, [doc/design_review.rst](doc/design_review.rst)
for the review of the plan, and [doc/design-notes.rst](doc/design-notes.rst) for the failures met.
