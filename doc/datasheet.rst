Agoria datasheet
================

Agoria multiplies a 100 MHz reference by 8, 10 or 12 in a three-stage
differential ring oscillator that is injection-locked to narrow pulses made
from the reference. A digital frequency-tracking loop keeps the ring's
free-running frequency at N times the reference. It compares the ring edge
just before an injection with a delayed copy of the reference after one pulse
in G has been skipped, so the accumulated error is read where it is largest.

Every figure here names its run and whether it comes from the model, the
schematic or an extracted layout. The DCO is drawn, and every bench that
holds it simulates its extracted netlist (capacitance only). The other
blocks are schematics with junction areas and estimated wire loads. Model
figures come from the sampled loop model with its parameters taken from
block runs at the same corner, which hold the extracted DCO. Unless a row
says otherwise, the figures come from one clean-clone run of ``.ci/run`` at
commit f35cb09 (``signoff run`` of signoff/agoria.toml and signoff/dco.toml).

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

Pins
----

The analog top level (spice/agoria.spice) and the logic (agoria_ctrl) are
joined by the code lines below. Code lines leave the logic through kit
buffer cells.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply shared by the analog blocks and the logic
   * - ref
     - input
     - 100 MHz reference
   * - clk_out
     - output
     - 0.8 to 1.2 GHz clock, 100 fF load
   * - enable
     - input
     - bias and oscillator enable
   * - band[3:0], fine[7:0]
     - input
     - DCO band (thermometer-decoded inside) and fine code
   * - c[4:0], f[5:0]
     - input
     - delay line coarse tap and fine load code
   * - width[1:0], en_short, en_pd, stretch, sel
     - input
     - pulse width, injection enable, calibration pull-downs, replica
       stretch, detector input select
   * - n[1:0]
     - input
     - divider ratio (8, 10, 12)
   * - div, early
     - output
     - divided clock and detector decision, to the logic
   * - refd, fb, inj, repinj
     - output
     - observation nodes used by the benches
   * - clk_ref, rst_n, clk_div, early, reg_*
     - logic input
     - agoria_ctrl clock, reset, divider clock, detector decision and
       register port (reg_addr[3:0], reg_wdata[15:0], reg_we)
   * - reg_rdata[15:0], lock, lol, cal_fail
     - logic output
     - register read data and status

Results by mode
---------------

Both modes are reported side by side. Only the optimal-edge mode is bound by
the specification's rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Optimal-edge mode
     - Fallback mode
   * - Reference spur, N = 10 (limit -35 dBc)
     - -55.24 dBc tt, -61.37 dBc ss, -54.86 dBc ff (``loop``, all-transistor run, extracted DCO)
     - -46.23 dBc tt (``loop_fallback``, all-transistor run,
       extracted DCO, clean-clone run of commit c0913e6, refi on tap 16)
   * - Lock error, worst held cycle (limit 50 ps)
     - 20.07 ps tt, 17.55 ps ss, 15.39 ps ff (``loop``, extracted DCO)
     - 7.49 ps at tt against the fallback edge
       (``loop_fallback``, extracted DCO, run of commit c0913e6)
   * - Integrated jitter, 10 kHz to 50 MHz, worst N (limit 8 ps)
     - 4.597 ps tt, 4.876 ps ss, 6.211 ps ff (``model``, estimate)
     - 4.597 ps tt, 4.876 ps ss, 6.211 ps ff (``model``, estimate)
   * - Supply-induced jitter, 10 mV at 5 MHz, worst N (limit 80 ps)
     - 78.67 ps tt, 83.64 ps ss, 80.11 ps ff (``supply``, extracted DCO);
       missed at ss and ff
     - 78.02 ps tt, 83.15 ps ss, 80.11 ps ff (``supply``, extracted DCO)
   * - Lock time from cold start, N = 12 (limit 40 us)
     - 32.32 us tt, 35.26 us ss, 31.56 us ff (``model``, RTL against the model)
     - 33.69 us tt, 33.95 us ss, 33.49 us ff (``model``)

The loop bench starts its settling run from preset codes with refd 200 ps
late, runs it until both loops are in their fine gear with the DCO code
steady for one gating window, and continues it on transistors alone. The
fallback run tracks the first edge after injection instead. Both runs print
the spur's shares (the injection's disturbance after each pulse, the
frequency loop's dither and any sawtooth from a biased decision) in their
logs, and the skipping spur at f_ref / 4 beside the reference spur.

Tracking loop and injection
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run, view
   * - Tracking bandwidth, worst N
     - 1 MHz
     - 0.3056 MHz tt, 0.2599 MHz ss, 0.1459 MHz ff
     - ``model``, model
   * - Phase margin, worse of the frequency and delay loops, worst N
     - 60 deg
     - 77.38 deg tt, 74.48 deg ss, 85.40 deg ff
     - ``model``, model
   * - Injection lock range, N = 12, one pulse in four skipped, smaller side
     - 0.5 %
     - 0.905 % tt, 0.779 % ss, 1.354 % ff
     - ``injection``, held runs, extracted DCO
   * - Model against transistors, 100 ps phase step
     - 20 %
     - 8.9 % tt, 4.7 % ss, 4.0 % ff
     - ``loop`` step runs, extracted DCO against the model
   * - Model against transistors, 0.2 % frequency step
     - 20 %
     - 13.9 % tt, 4.0 % ss, 6.6 % ff
     - ``loop`` step runs, extracted DCO against the model
   * - Injection timing after calibration, 8 mismatch samples
     - 15 ps
     - not measured in CI; the completed samples on the extracted DCO read
       9.98 and 0.71 ps at tt (seeds 1 and 2) and 6.71 and 8.67 ps at ss
       (seeds 1 and 2, direct runs), and no corner has its eight samples
     - ``make timing`` (bench/timing.toml), extracted DCO

.. image:: phase_noise.png

Power
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run, view
   * - Analog blocks at 1.2 GHz in lock (limit 12 mW)
     - 8.278 mW tt
     - ``power``, tt_025C_1v80, extracted DCO
   * - Logic at the reference rate
     - 4.433 mW
     - ``flow``, routed logic at typical Liberty with default activity
   * - Total (limit 12 mW)
     - 12.711 mW, missed (on signoff/pending)
     - sum of the two

Logic implementation
--------------------

agoria_ctrl goes through the stock OpenROAD flow on sky130hd by
``make flow`` (flow/run.sh). It is timed with one Liberty corner loaded at a
time, with a 5 % derate, at ss_100C_1v60 and ff_n40C_1v95.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup and hold slack, slow and fast corners
     - 0 ns
     - 0.0345 ns (hold, ff_n40C_1v95), setup 0.1336 ns (ss_100C_1v60)
   * - Routing and DRC violations
     - 0
     - 0 routing violations, 0 antenna nets, 0 KLayout DRC markers
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     - 0 tt, 0 tt

DCO layout
----------

The DCO is drawn by layout/dco.py with klayout.db. The two halves of each
stage are mirrored, the six ring nodes run on tracks of equal length, the
band capacitors sit in one column for each node above the ring, and the
current source and fine DAC are arrays of the bias diode's unit. It passes the
kit's KLayout deck and Magic's full rules with no error and matches its
schematic in LVS (349 devices and 25 ports match). Area 65367 um2, wiring
4827 fF (``signoff run signoff/dco.toml``, extracted).

.. image:: layout.png

Blocks
------

Each block is one hand-written subcircuit in spice/.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Block
     - Function
     - Figures
   * - bias
     - Threshold-difference beta multiplier (hvt and regular PMOS) with
       start-up; vbn for the buffer, and vbp for the ring's current source
       from a 288-unit leg whose sink gate is filtered near 0.6 MHz, so
       that vbp follows supply ripple at 5 MHz
     - No figure of its own
   * - dco
     - Current-fed pseudo-differential three-stage ring with
       cross-coupled loads; 16 thermometer-decoded geometric MIM bands
       (183 fF x 1.052^b), 8-bit fine DAC. inj pulls out120 down and out300
       up, the inputs of stage 0. Drawn and extracted
     - See the range table below
   * - dcdl
     - 32 coarse taps, 32-to-1 transmission-gate mux, 6-bit switched-load
       fine stage; tap 18 leaves as refi
     - Coarse step 145.3 ps, fine step 3.34 ps at tt (``model`` block
       runs, schematic)
   * - pulsegen
     - Pulse former (resistor-ramp delay) and gated drivers; a second
       instance with stretch held high is the replica
     - Pulse about 250 ps wide at tt, N = 12 (``injection`` log)
   * - bbpd
     - Two equal inverters on each of refd, fb and repinj, matched input
       mux, StrongARM latch clocked by refd, NAND SR latch
     - Decides early once fb leads refd by 12.88 ps at tt (``model``
       block run with kit buffers on both inputs); in place, with its
       input buffers, the turn lies between about 11 ps before and 8 ps
       after fb over the mismatch samples run (``timing`` bench)
   * - divider
     - TSPC divide-by-2 and a kit-cell counter dividing by 4, 5 or 6
     - Counts N output periods a divider period in every loop run
   * - outbuf
     - Two PMOS-input converters with resistive feedback, separate out
       and fb drivers
     - No figure of its own

DCO range (``dco`` bench on the extracted DCO, every band at fine 0 and 255,
each measured after the bias and the band plates have settled):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap (%)
   * - tt_025C_1v80
     - -40 C
     - 0.6385
     - 1.3270
     - 6.791
   * - tt_025C_1v80
     - 125 C
     - 0.6773
     - 1.3425
     - 5.093
   * - ss_125C_1v71
     - -40 C
     - 0.5936
     - 1.3220
     - 5.825
   * - ss_125C_1v71
     - 125 C
     - 0.6196
     - 1.3303
     - 4.600
   * - ff_n40C_1v89
     - -40 C
     - 0.6878
     - 1.3142
     - 7.263
   * - ff_n40C_1v89
     - 125 C
     - 0.7245
     - 1.3264
     - 5.372

.. image:: dco_tuning.png

Corner crossings
----------------

``make crossings`` runs each block's shortest bench at the crossings that
the supply and temperature ranges allow, and its run on the extracted DCO is
recorded in doc/runs/crossings.rst. The delay line, detector and divider met
their rows at all seven crossings. The DCO misses the range at two crossings
of passives against transistors. Its lowest band runs at 0.8111 GHz with slow
devices, low passives, 125 C and 1.89 V, and its highest frequency is
1.1463 GHz with fast devices, high passives, -40 C and 1.71 V, where N = 12
cannot be reached. The injection paths run stops at its first time point
with slow devices, low passives and 125 C. These are on signoff/pending with
the benches that were not run at the crossings.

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
     - gate_log2[2:0] (G = 2^g, 2 to 5), ftl_shift[6:3], dll_shift[8:7];
       reset 2, 4 and 3 (G = 4, frequency step 1/16 LSB, delay-loop step
       1/8 LSB)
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

Not met
-------

Rows that are not met, and parts not built yet, are listed in
signoff/pending, which CI prints, with their best figures.

