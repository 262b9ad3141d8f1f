Agoria datasheet
================

Agoria multiplies a 100 MHz reference by 8, 10 or 12 in a three-stage
differential ring oscillator that is injection-locked to narrow pulses made
from the reference. A digital frequency-tracking loop keeps the ring's
free-running frequency at N times the reference. It compares the ring edge
just before an injection with a delayed copy of the reference after one pulse
in G has been skipped, so the accumulated error is read where it is largest.

Every figure here names its run and whether it comes from the model, the
schematic or an extracted layout. No layout is drawn yet, so every transistor
figure below is from schematics, with junction areas and estimated wire loads,
at the corner named. Model figures come from the sampled loop model with its
parameters taken from schematic block runs at the same corner. Bench figures
are from one ``signoff run`` of signoff/agoria.toml on a clean clone.
Figures that are not measured yet are listed as such.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.8 V +-5 %
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 100 MHz
   * - Output
     - 0.8, 1.0, 1.2 GHz (N = 8, 10, 12), 100 fF load
   * - Sign-off corners
     - tt_025C_1v80, ss_125C_1v71, ff_n40C_1v89

Results by mode
---------------

Both modes are reported side by side. Only the optimal-edge mode is bound by
the specification's rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Optimal-edge mode
     - Fallback mode
   * - Reference spur, N = 10
     - -45.84 dBc tt, -43.56 dBc ss, no figure at ff (``loop``,
       all-transistor run, schematic); limit -35 dBc
     - not run (the fallback loop bench is not built)
   * - Lock error, worst of 17 held cycles
     - 46.75 ps tt, 30.65 ps ss, no figure at ff (``loop``, all-transistor
       run, schematic); limit 50 ps
     - not run
   * - Integrated jitter, 10 kHz to 50 MHz, worst N
     - 9.9 ps tt, 9.2 ps ss, 10.5 ps ff (``model``, estimate); limit 8 ps,
       missed
     - 9.9 ps tt, 9.2 ps ss, 12.4 ps ff (``model``, estimate)
   * - Supply-induced jitter, 10 mV at 5 MHz, worst N
     - 62.16 ps tt, 66.42 ps ff, no figure at ss (``supply``, schematic);
       limit 80 ps
     - 86.66 ps tt at N = 8, 67.33 ps ff at N = 12 (``supply``, schematic)
   * - Lock time from cold start, N = 12
     - 27.4 us tt, 34.2 us ss, 29.8 us ff (``model``, RTL against the
       model); limit 40 us
     - 28.5 us tt, 29.0 us ss, 27.4 us ff (``model``)

The loop bench starts its settling run from preset codes with refd 200 ps
late. At the typical corner the delay loop pulls refd within 10 ps of the
optimal edge in about 14 reference cycles, and the frequency loop then
dithers the fine code by one LSB. The all-transistor run continues from that
state. Its lock error is its first held cycle, where the transistor ring's
optimal edge sits about 30 ps earlier than the behavioural ring's, and the
delay loop then walks refd down by about 1 ps a cycle. At the fast corner
the settling run's 30 cycles end with the frequency loop still in whole-LSB
steps, so the held run's optimal edge drifts 0.141 % over three gating
periods and the bench gives no figure there.

Tracking loop (``model`` bench, model, worst N): bandwidth 0.49 MHz tt,
0.37 MHz ss, 0.51 MHz ff against 1 MHz; phase margin 96.3, 93.7 and
98.0 degrees against 60. Injection lock range with one pulse in four skipped
at N = 12 (``injection`` bench, schematic, smaller side): 1.373 % tt,
1.002 % ss, 1.616 % ff against 0.5 %.

.. image:: phase_noise.png

Blocks
------

Each block is one hand-written subcircuit in spice/. The figures in this
table come from the sign-off benches named in the last column (schematic),
whose runs CI remakes. Figures from earlier design decks that are not kept in
the repository are left out.

.. list-table::
   :header-rows: 1
   :widths: 12 40 30 18

   * - Block
     - Function
     - Figures (schematic)
     - Run
   * - bias
     - Threshold-difference beta multiplier (hvt and regular PMOS) with
       start-up; vbp for the ring's current source, vbn for the buffer
     - No figure of its own yet
     - none kept
   * - dco
     - Current-fed pseudo-differential three-stage ring with
       cross-coupled loads; 16 thermometer-decoded geometric MIM bands,
       8-bit fine DAC. inj pulls out120 down and out300 up, the inputs of
       stage 0, so the ring restarts from the pulse. Pull-downs on out060
       and out120 for calibration
     - See the range table below. Fine step 406 kHz a code at band 7, tt
       (0.041 % of 1 GHz). Most advance and delay a pulse at N = 12 of
       301 and 305 ps at tt, 346 and 312 ps at ss
     - ``dco``, ``injection``; ``loop`` block runs for the fine step
   * - dcdl
     - 32 coarse taps, 32-to-1 transmission-gate mux, 6-bit switched-load
       fine stage on two nodes; tap 16 leaves as refi
     - Coarse step 145.3 ps (tt), 220.7 ps (ss_125C_1v71); fine step 3.33
       and 4.54 ps
     - ``loop`` block runs
   * - pulsegen
     - Pulse former (resistor-ramp delay) and gated drivers; a second
       instance with stretch held high is the replica
     - Replica 3.8 ps before the injected fb edge at tt
     - ``model`` block runs
   * - bbpd
     - Matched input mux, StrongARM latch clocked by refd, NAND SR latch
     - Decides early once fb leads refd by 11.9 ps (tt) or 13.2 ps (ss)
     - ``model`` block runs
   * - divider
     - TSPC divide-by-2 and a kit-cell counter dividing by 4, 5 or 6
     - Counts 10 output periods a divider period at N = 10 at every
       corner
     - ``loop`` all-transistor runs
   * - outbuf
     - Two PMOS-input converters with resistive feedback, separate out
       and fb drivers
     - No figure of its own yet
     - none kept
   * - all
     - Every analog block at 1.2 GHz, injection-locked
     - 7.09 mW at tt
     - ``power``

DCO range (``dco`` bench, schematic, every band at fine 0 and 255, each
measured after the bias and the band plates have settled):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap (%)
   * - ss_125C_1v71
     - -40 C
     - 0.568
     - 1.416
     - 5.31
   * - ss_125C_1v71
     - 125 C
     - 0.608
     - 1.441
     - 3.95
   * - tt_025C_1v80
     - -40 C
     - 0.618
     - 1.435
     - 6.60
   * - tt_025C_1v80
     - 125 C
     - 0.675
     - 1.478
     - 4.75
   * - ff_n40C_1v89
     - -40 C
     - 0.680
     - 1.459
     - 7.09
   * - ff_n40C_1v89
     - 125 C
     - 0.735
     - 1.487
     - 5.15

Band 0 at the top fine code reaches 1.416 GHz at the slow corner when cold
and 1.441 GHz when hot, short of the 1.6 GHz that the plan keeps for
extraction.

.. image:: dco_tuning.png

Registers
---------

The logic runs from the reference clock. Registers are written on clk_ref
with reg_we, and reads return a cycle late.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - enable[0], mode[1] (0 optimal edge, 1 fallback), n_sel[3:2],
       auto_relock[4], start[5] (clears itself)
   * - 1
     - LOOP
     - gate_log2[2:0] (G = 2^g, 2 to 5), ftl_shift[6:3], dll_shift[8:7]
   * - 2
     - PRESET
     - preload[0], hold_ftl[1], hold_dll[2]
   * - 3
     - DCO_CODE
     - band[3:0], fine[11:4]
   * - 4
     - DCDL_CODE
     - coarse[4:0], fine[10:5]
   * - 5
     - STATUS (read)
     - state[3:0], lock[4], lol[5], cal_fail[6], range_fail[7]
   * - 6
     - COUNT (read)
     - last divider count over the acquisition window

A start with preload set drives the pull-downs for 16 cycles, so that
out000 rises at the pulse, and then tracks from the register codes. A start
without preload runs start-up, acquisition, Injection Edge Calibration and
the edge search first.
