Agoria datasheet
================

Agoria multiplies a 100 MHz reference by 8, 10 or 12 in a three-stage
differential ring oscillator that is injection-locked to narrow pulses made
from the reference. A digital frequency-tracking loop keeps the ring's
free-running frequency at N times the reference. It compares the ring edge
just before an injection with a delayed copy of the reference after one pulse
in G has been skipped, so the accumulated error is read where it is largest.

The ring's current source takes its gate from the bias's vbp through a kit
poly resistor, so the source's own gate capacitance (about 340 pF) low-passes
vbp at 4.7 to 6.6 kHz. The bias chain's noise and vbp's supply ripple then
reach the ring only below the frequency loop's bandwidth. During start-up the
logic raises ``settle``, which bypasses the resistor so that the gate can
follow vbp while the bias comes up. The fine DAC keeps its units on and steers
their drain current between the ring and a dump node, so a code step moves no
charge on the source gate.

Every figure here names its run and whether it comes from the model, the
schematic or an extracted layout. The DCO is drawn, and every bench that
holds it simulates its extracted netlist (capacitance only). The other
blocks are schematics with junction areas and estimated wire loads. Model
figures come from the sampled loop model with its parameters taken from
block runs at the same corner, which hold the extracted DCO. Unless a row
says otherwise, the figures come from one clean-clone run of ``.ci/run`` at
commit e215c9c (``signoff run`` of signoff/agoria.toml and signoff/dco.toml),
called the CI run below. It ended SIGNOFF PASS for signoff/dco.toml and
SIGNOFF OPEN for signoff/agoria.toml, every failure of which is on the
pending list, and every planted fault was caught.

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
   * - settle
     - input
     - DCO source gate bypass, high during start-up (agoria_ctrl's
       ``settle`` output)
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

agoria_ctrl holds ``settle`` high whenever the analog side is enabled and
the controller is idle or in its start-up, and drops it eight reference
cycles before acquisition begins. It stays low while the analog side is off,
through acquisition, calibration and tracking, in a stopped state and from
the first cycle of a preloaded start, so a relock from tracking keeps the
filter in. The start-up lasts 300 reference cycles (3 us, ``STARTUP_CYCLES``).

The DCO subcircuit (spice/dco.spice) has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - ring supply comes from vdd through the current source
   * - en
     - input
     - high to run; low pulls the source gate to vdd
   * - vbp
     - input
     - the bias's PMOS gate voltage, reaching the source gate through the
       gate resistor
   * - settle
     - input
     - high bypasses the gate resistor
   * - band0 to band3
     - input
     - band code, decoded to 15 thermometer lines
   * - fine0 to fine7
     - input
     - fine code, steering bit k's 3 x 2^k units to the ring or the dump
   * - inj, inj_pd
     - input
     - injection pulse and calibration pull-downs
   * - inj_rep
     - input
     - gate load for the replica pulse generator
   * - out000, out060, out120, out180, out240, out300
     - output
     - ring phases; out000 and out180 go to the output buffer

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
     - -38.55 dBc tt, -40.40 dBc ss, -50.08 dBc ff (``loop``, all-transistor run, extracted DCO)
     - not run on the rebuilt DCO (``make loop-fallback``, outside CI)
   * - Lock error, worst held cycle (limit 50 ps)
     - 23.42 ps tt, 20.52 ps ss, 14.28 ps ff (``loop``, extracted DCO)
     - not run on the rebuilt DCO
   * - Integrated jitter, 10 kHz to 50 MHz, worst N (limit 8 ps)
     - 4.799 ps tt, 4.851 ps ss, 5.126 ps ff (``model``, estimate)
     - 4.799 ps tt, 4.851 ps ss, 5.126 ps ff (``model``, estimate)
   * - Supply-induced jitter, 10 mV at 5 MHz, worst N (limit 80 ps)
     - 42.95 ps tt (N = 8), 54.36 ps ss (N = 10), 32.72 ps ff (N = 12) (``supply``, extracted DCO)
     - 46.71 ps tt, 61.19 ps ss, 37.97 ps ff (``supply``, extracted DCO)
   * - Lock time from cold start, N = 12 (limit 40 us)
     - 34.28 us tt, 34.72 us ss, 33.30 us ff (``model``, RTL against the model)
     - 35.57 us tt, 35.97 us ss, 34.59 us ff (``model``)

The loop bench starts its settling run from preset codes with refd 200 ps
late, runs it until both loops are in their fine gear with the DCO code
steady for one gating window, and continues it on transistors alone. The
fallback run tracks the first edge after injection instead. Both print the
spur's shares (the injection's disturbance after each pulse, the frequency
loop's dither and any sawtooth from a biased decision) in their logs, and
the skipping spur at f_ref / 4 beside the reference spur. In the CI run the
biased-decision sawtooth led the spur's shares at every corner (-37.5,
-40.7 and -46.4 dBc at tt, ss and ff), and the skipping spur read -39.16,
-50.92 and -49.84 dBc. At tt the held run starts 23.4 ps off the lock point
and closes to 7 ps within its 12 cycles, and the spur's window holds that
closing. The worst held cycle is the first at every corner, which still
carries the hand-off's offset from the settling run. The lock time includes
the 3 us start-up, and the model takes the source gate as settled when
``settle`` falls.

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
     - 0.6181 MHz tt, 0.4079 MHz ss, 0.8215 MHz ff
     - ``model``, model
   * - Phase margin, worse of the frequency and delay loops, worst N
     - 60 deg
     - 69.47 deg tt, 68.46 deg ss, 72.16 deg ff
     - ``model``, model
   * - Injection lock range, N = 12, one pulse in four skipped, smaller side
     - 0.5 %
     - 1.033 % tt, 0.940 % ss, 1.232 % ff
     - ``injection``, held runs, extracted DCO
   * - Injected edge's move beyond a one-LSB code step's own share, N = 12
       and 8, eight cycles after each step
     - 5 ps
     - 8.1 ps tt, 6.9 ps ss, 10.2 ps ff (missed, on signoff/pending)
     - ``injection``, code-step runs, extracted DCO
   * - Model against transistors, 100 ps phase step
     - 20 %
     - 1.8 % tt, 15.3 % ss, 3.5 % ff
     - ``loop`` step runs, extracted DCO against the model
   * - Model against transistors, 0.2 % frequency step
     - 20 %
     - 4.4 % tt, 16.7 % ss, 4.5 % ff
     - ``loop`` step runs, extracted DCO against the model
   * - Injection timing after calibration, 8 mismatch samples
     - 15 ps
     - not measured in CI, and not run on the rebuilt DCO
     - ``make timing`` (bench/timing.toml)

The code step is the injection bench's own row (signoff/agoria.toml). The
fine code steps by one LSB up and back in lock, and the injected fb edge is
read against a control run that holds the code and against the move that an
ideal step gives. The excess is one phase kick in the cycle of the step,
which the injection halves each cycle after it. The steered bits' drain
nodes swing between the ring and the dump (about 106 mV at tt, measured
with the bias before commit bfe474a) when a bit moves over, and which charge
sets the kick has not been measured. On the former DCO, whose code lines ran beside the source gate, the
same run read 212.7 ps at tt.

Jitter by source
~~~~~~~~~~~~~~~~

The model bench splits the estimate at the worst N by source, from
``.noise`` runs at the cycle's bias points and the ring's impulse
sensitivity (model estimate, extracted DCO).

.. list-table::
   :header-rows: 1

   * - Source
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Worst N
     - 10
     - 8
     - 12
   * - Estimate at the worst N
     - 4.799 ps
     - 4.851 ps
     - 5.126 ps
   * - Ring devices
     - 0.328 ps
     - 0.421 ps
     - 0.388 ps
   * - Current source and fine DAC
     - 0.150 ps
     - 0.146 ps
     - 0.209 ps
   * - Bias chain through the gate filter
     - 0.013 ps
     - 0.013 ps
     - 0.020 ps
   * - Delay line and pulse generator
     - 0.105 ps
     - 0.125 ps
     - 0.103 ps
   * - Reference
     - 0.066 ps
     - 0.061 ps
     - 0.064 ps
   * - Random part, all of the above
     - 0.381 ps
     - 0.467 ps
     - 0.458 ps
   * - Frequency loop dither (3 ps budget)
     - 4.784 ps
     - 4.826 ps
     - 5.106 ps
   * - Bias chain's ring current noise, 1 kHz against 1 MHz
     - 3599 times
     - 3805 times
     - 3161 times

The bias chain reaches the ring only through the gate filter. With the
source gate straight on vbp it had led the random part at every corner
(1.23 of 1.53 ps at tt on the former DCO). The frequency loop's dither
between integer fine codes is most of the estimate, against its 3 ps share
of the budget.

.. image:: phase_noise.png

The phase-noise plot comes from the CI run's model bench at tt_025C_1v80
(model estimate, extracted DCO), drawn by bench/plot_phase_noise.py.

Supply-induced jitter by path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply bench holds each code at a settled lock and ripples the shared
supply by 10 mV peak-to-peak at 5 MHz. At the worst N it then ripples one
path at a time through a copy of the DCO whose vdd pins are split, and reads
the ripple's tone in clk_out's time interval error. Each path's share is its
run's tone less that of a run with no pin rippled from the same state (last
row), projected on the whole run's tone, so shares of opposite sign pull
against each other. The source and its own gate pins do so because the gate
follows whatever its capacitance sees. The source gate moves 8 uV
peak-to-peak at most behind its filter while vbp ripples 9.8 mV, so the
source gate is not how the bias's path reaches clk_out. vbn, which feeds
the output buffer, is the other route from the bias, and no run separates
it. At
ss the path runs add up poorly against the whole run (66 ps left over, and
a reference run of 19 ps), so there the shares say little about each
path. The delay line's share is refi's own tone in the whole run,
and the skipping pattern is the part of the error that repeats every gating
period (CI run, supply bench, extracted DCO).

.. list-table::
   :header-rows: 1

   * - Path
     - tt_025C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Worst N
     - 8
     - 10
     - 12
   * - Figure, dj_pp_ps
     - 42.95 ps
     - 54.36 ps
     - 32.72 ps
   * - Ripple's fitted tone
     - 27.58 ps
     - 36.31 ps
     - 25.58 ps
   * - Source and DAC units
     - +22.53 ps
     - +17.17 ps
     - +38.20 ps
   * - Source gate's own pins
     - -14.20 ps
     - -25.71 ps
     - -4.42 ps
   * - vbp (the bias)
     - -2.65 ps
     - -18.53 ps
     - +4.53 ps
   * - n-well of the other PMOS devices
     - -3.49 ps
     - -21.18 ps
     - -16.05 ps
   * - Delay-line taps ahead of refi
     - +16.43 ps
     - +27.54 ps
     - +9.54 ps
   * - Left to the pulse generator, output buffer and other pins
     - 10.69 ps
     - 66.48 ps
     - 28.89 ps
   * - Skipping pattern, repeating every gating period
     - 12.12 ps
     - 16.02 ps
     - 7.50 ps
   * - Tone of the path runs' reference run, no pin rippled
     - 6.19 ps
     - 18.94 ps
     - 9.33 ps

Power
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run, view
   * - Analog blocks at 1.2 GHz in lock (limit 12 mW)
     - 9.060 mW tt
     - ``power``, tt_025C_1v80, extracted DCO
   * - Logic at the reference rate
     - 4.446 mW
     - ``flow``, routed logic at typical Liberty with default activity
   * - Total (limit 12 mW)
     - 13.506 mW, missed (on signoff/pending)
     - sum of the two

The fine DAC draws its whole current at every code, and the source carries
more current than the former DCO's for the range at the crossings.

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
     - 0.0339 ns (hold, ff_n40C_1v95), setup 0.1406 ns (ss_100C_1v60)
   * - Routing and DRC violations
     - 0
     - 0 routing violations, 0 antenna nets, 0 KLayout DRC markers
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     - 0 tt, 0 tt (listed misses apart)

DCO layout
----------

The DCO is drawn by layout/dco.py with klayout.db. The two halves of each
stage are mirrored, the six ring nodes run on tracks of equal length and the
band capacitors sit in one column for each node. The current source and the
fine DAC are arrays of the w = 1.68, l = 4 unit in a PMOS row of their own,
stacked in tiers with a well-tie row between tiers. The source gate and vbp
run in a channel of their own between the NMOS and PMOS rows, as four met2
tracks (vdd, gate, vbp, vdd), and no met3 riser stands within 5 um of them.
The gate resistor is the kit's res_xhigh_po_0p35, drawn as the kit's
generator draws it. Each DAC bit is one column with its drain strip first,
so every unit has one drain strip beside its gate finger.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run, view
   * - Size
     - 470 x 262 um, 122,961 um2
     - CI run, signoff/dco.toml (LVS)
   * - DRC, LVS
     - no DRC violation; LVS matches 361 devices and 26 ports
     - CI run, signoff/dco.toml
   * - Wiring capacitance
     - 15,404 fF
     - CI run, signoff/dco.toml (pex, capacitance only)
   * - Source gate capacitance
     - 342.0 pF (338.2 pF of channel, 3.84 pF of wiring)
     - layout/gate_coupling.py on the extracted DCO (build/runs/coupling_tuned.txt)
   * - Worst code step's kick on the source gate
     - -0.28 uV, 0.006 of a fine LSB's gate voltage (fine 3 to 4)
     - same run, extracted; tests/test_gate_coupling.py holds it under 0.1
   * - settle's fall on the source gate
     - +3.6 uV, 0.074 of a fine LSB's gate voltage
     - same run, extracted
   * - Steered drains' net coupling to the gate
     - +4.7 fF at fine 31 to 32, a tenth of an LSB at 350 mV of ring
       above dump
     - same run, extracted

The coupling check sums, for every fine step at the lowest and highest band
and every band step at the lowest and highest fine code, each switched
line's capacitance to the gate times its swing, over the gate's whole
capacitance. One fine LSB is worth 48.7 uV on the gate with a 0.200 V
overdrive. On the former drawing, whose code lines ran beside the gate, the
worst step was 60.5 LSB.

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
     - Threshold-difference beta multiplier (hvt and regular PMOS, pair
       w = 4 and 1.6 at l = 2, m = 16, with an lvt w = 0.42, l = 4 device
       beside the regular one) whose output branch has a replica
       feeding the sink's filter; a timer holds a bypass across the filter
       for 0.56 to 1.20 us after en, and a current comparator pulls vbp
       down while the diode carries less than about 0.9 of the sink's
       current. vbn for the buffer, and vbp
       from a diode on the DCO's w = 1.68, l = 4 unit
     - Source current against tt +4 and +5 % at ss_125C_1v71 and -4 and
       -5 % at ff_n40C_1v89 (-40 and 125 C), +18 % at ss and -17 % at ff
       with the passives crossed; falls 16.6 % from -40 to 125 C. Start-up
       to 0.1 % of the source current in 0.43 to 1.72 us from en over seven
       corners and crossings. Forty fixed-seed operating points at tt, with
       mult set on every multiplied device, read 3.28 % sigma of the source
       current. 0.422 mW at tt (schematic, throw-away operating points and
       transients, design notes, Range at the crossings)
   * - dco
     - Current-fed pseudo-differential three-stage ring with
       cross-coupled loads; 5400-unit current source whose gate is tied to
       vbp through a res_xhigh_po_0p35 of l = 20, with a transmission-gate
       bypass on settle; 8-bit fine DAC of 3 x 2^k units steered at the
       drains between the ring supply and an lvt diode-stack dump node;
       16 thermometer-decoded geometric MIM bands (183 fF x 1.066^b). inj
       pulls out120 down and out300 up, the inputs of stage 0. Drawn and
       extracted
     - Gate filter corner 4.65 kHz at ss, -40 C with high passives, 5.43
       kHz at tt and 6.59 kHz at ff, 125 C with low passives (schematic,
       AC runs port/ac). Range in the tables below
   * - dcdl
     - 32 coarse taps, 32-to-1 transmission-gate mux, 6-bit switched-load
       fine stage; tap 18 leaves as refi
     - Coarse step 145.3 ps, fine step 3.32 ps at tt (``model`` block
       runs, schematic)
   * - pulsegen
     - Pulse former (resistor-ramp delay) and gated drivers; a second
       instance with stretch held high is the replica
     - Pulse 246 ps wide at tt, N = 12 (``model`` block run of the
       injection paths, schematic, loaded by the extracted DCO)
   * - bbpd
     - Two equal inverters on each of refd, fb and repinj, matched input
       mux, StrongARM latch clocked by refd, NAND SR latch
     - Decides early once fb leads refd by 12.88 ps at tt (``model``
       block run with kit buffers on both inputs); in place, with its
       input buffers, the turn lay between about 11 ps before and 8 ps
       after fb over the mismatch samples run on the former drawn DCO
       (``timing`` bench)
   * - divider
     - TSPC divide-by-2 and a kit-cell counter dividing by 4, 5 or 6
     - Counts N output periods a divider period in every loop run
   * - outbuf
     - Two PMOS-input converters with resistive feedback, separate out
       and fb drivers
     - No figure of its own

DCO range
---------

The ``dco`` bench of signoff/agoria.toml runs the extracted DCO with the
bias schematic, every band at fine 0 and 255. Each run starts the ring in
its running pattern with the floating band plates and the ring supply at
their running levels, holds settle high for the first band's first window
and drops it before the first band is measured again. Every window is
judged for drift (0.1 %) and for the source gate's offset from vbp
(0.5 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Lowest (GHz)
     - Highest (GHz)
     - Least overlap (%)
   * - tt_025C_1v80
     - -40 C
     - 0.6010
     - 1.4572
     - 6.086
   * - tt_025C_1v80
     - 125 C
     - 0.5992
     - 1.3904
     - 4.407
   * - ss_125C_1v71
     - -40 C
     - 0.5317
     - 1.4019
     - 5.283
   * - ss_125C_1v71
     - 125 C
     - 0.5305
     - 1.3445
     - 4.064
   * - ff_n40C_1v89
     - -40 C
     - 0.6972
     - 1.5478
     - 6.318
   * - ff_n40C_1v89
     - 125 C
     - 0.6765
     - 1.4353
     - 4.581

The drawn DCO's own configuration (signoff/dco.toml, band 0 at fine 255
alone) read 1.4572 and 1.3904 at tt, 1.4019 and 1.3445 at ss and 1.5478 and
1.4353 at ff (-40 and 125 C) GHz in the same run, SIGNOFF PASS. Band 14 at
fine 0 and band 1 at fine 255 reach past 0.8 and 1.2 GHz at these three
corners too. At the crossings' cold starts the band search ends in an end
band only once, in band 15 for N = 8 at slow devices with low passives,
-40 C and 1.89 V (see Corner crossings).

With mismatch, the ``dco_mismatch`` bench runs the lowest band at fine 0 and
band 0 at fine 255 for eight fixed-seed samples at the slow and fast corners
(rows range_low_mismatch and range_high_mismatch). The kit scales a device's
mismatch by its ``mult`` parameter, so this bench simulates a copy of the
cells with ``mult`` set to each multiplied device's count.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest, 8 samples (GHz)
     - Highest, 8 samples (GHz)
   * - ss_125C_1v71 (125 C)
     - 0.5152 to 0.5500
     - 1.3093 to 1.3910
   * - ff_n40C_1v89 (-40 C)
     - 0.6703 to 0.7327
     - 1.4904 to 1.6217

When settle falls, the bypass's channel charge leaves the source gate a
little above vbp, and the filter holds it there for 22 to 28 us. In the CI
run's dco bench the gate sat at most 0.228 mV above vbp (ff_n40C_1v89 at
125 C, where vbp is highest at 1.477 V), and band 0 moved by +0.009 %
(ss_125C_1v71, -40 C) to -0.121 % (ff_n40C_1v89, 125 C) across the fall,
about three fine LSBs of drift that decays through acquisition.

.. image:: dco_tuning.png

The tuning plot is the CI run's dco bench at tt_025C_1v80, -40 C, on the
extracted DCO, drawn by bench/plot_dco.py.

Start-up
--------

The bias reaches its operating point about 1 us after enable. While
``settle`` is high the source gate follows vbp through its bypass, and when
``settle`` falls whatever distance the gate still has to go is held by the
filter and carried into every count of acquisition. ``make startup`` runs
the loop from enable through the start-up and the band search at ss,
1.71 V and -40 C with high passives, where the bias and the gate settle
slowest, with the bias, DCO, output buffer, divider and detector on
transistors (extracted DCO) and the logic in Icarus. It requires the ring
to move at most 0.05 % over the last 100 ns before the fall and 0.1 % from
that window to the first count, and the band search to end on a band that
holds N f_ref.

The RTL's start-up is 300 reference cycles (3 us), on a 9-bit timer that
reaches 5.12 us. The bias settles to 0.1 % of its source current in 0.43
to 1.72 us after enable at seven corners and crossings (schematic,
throw-away runs into 224 pF on vbp and a copy of the DCO's source; the
supply ramp was not run on this bias). The start-up run record
(doc/runs/startup.rst) holds the runs on transistors:

.. list-table::
   :header-rows: 1

   * - Run
     - Start-up
     - Ring before the fall
     - Across the fall
     - Band search
   * - build/startup-n12, former bias
     - 2 us
     - 0.422 GHz, +49.9 % in 100 ns; gate 21 mV above vbp and falling
     - +15.4 %
     - range failure (counts 26, 33, 38, 40 of 64)
   * - build/startup-whatif5us, former bias
     - 5 us
     - 0.8816 GHz, +0.024 % in 100 ns
     - +0.032 %
     - band 3, which holds 1.2 GHz (passes)
   * - ``make startup`` on commit d815182, the bias before bfe474a
     - 3 us
     - 0.948 GHz, +0.0014 % in 100 ns; gate 0.45 mV from vbp
     - +0.0104 %
     - band 4, the only band that holds 1.2 GHz (passes)
   * - ``make startup`` with the bias of bfe474a (build/startup-n12)
     - 3 us
     - 0.838 GHz, +0.0020 % in 100 ns; gate 0.49 mV from vbp
     - +0.0125 %
     - band 2, one of the two bands that hold 1.2 GHz (passes)

Both former runs held the extracted DCO and the schematics of the other blocks
(ss, 1.71 V, -40 C, high passives, N = 12). The model's cold start takes the
source gate as settled when ``settle`` falls, so its lock times above include
the 3 us start-up and nothing of the gate's own settling.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench at the crossings that
the supply and temperature ranges allow, recorded in
doc/runs/crossings.rst. At the eight crossings of passives against
transistors (slow devices with low passives and fast devices with high
passives, at -40 and 125 C and 1.71 and 1.89 V) and three more, the dco
bench met the range and overlap on the extracted DCO. The range's ends keep
7.4 % at the bottom (band 15 at fine 0, 0.7451 GHz at slow devices with low
passives, -40 C, 1.89 V) and 8.0 % at the top (band 0 at fine 255, 1.2954
GHz at fast devices with high passives, 125 C, 1.71 V), and the least
overlap is 3.883 % (fast devices, high passives, 125 C, 1.89 V). Eight
mismatch samples at those two crossings read at worst 0.7760 and 1.2541
GHz. The logic's cold start, run around the loop model with each crossing's
own DCO ladder, locks at N = 8, 10 and 12 at all eight, in 34.2 to 35.8 us
at N = 12; N = 8 at slow devices, low passives, -40 C, 1.89 V is acquired
in band 15, which the band search may end in when the fine code reaches
the target. The delay line, detector and divider met their rows at seven
crossings. The pulse, power and model benches have no figure at the
crossings, and the supply, timing and loop benches are not run there.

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

Acquisition's band search may end in any band, the end bands included. The
fine search then runs in that band, and in band 0 or 15 the final trim
raises range_fail when the target lies more than one count (four fine
codes) past that band's end of the fine range. The logic then stops with
injection off (STATUS state 11).

Not met
-------

Every row that is not met and every part that is not finished stands in
signoff/pending, which CI prints. The list as of this run:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - What stands
   * - injection_timing (row)
     - Not measured in CI. The timing bench runs outside it (``make timing``) at 4.1 to 8.1 CPU minutes a sample on the extracted DCO, and no corner has its eight samples; its completed samples (9.98 and 0.71 ps at tt through signoff, 6.71 and 8.67 ps at ss in direct runs) were on the former drawn DCO
   * - code_step (row)
     - 8.1 ps at tt, 6.9 ps at ss_125C_1v71 and 10.2 ps at ff_n40C_1v89 (CI run, injection bench, extracted DCO) against 5 ps, one phase kick in the step's own cycle from the steered bits' drain nodes; one attempt recorded, and a dump node that tracks the ring or thermometer-coded upper bits are the next
   * - total_power_mw (goal)
     - 9.060 mW analog at tt (power bench, extracted DCO) and 4.446 mW of logic at default activity (flow bench) come to 13.506 mW (CI run) against 12 mW; the drain-steered DAC draws its whole current at every code, and the logic runs past its 1.5 mW budget at default activity
   * - bench-timing
     - The timing bench is built and run on the extracted DCO but kept outside CI, at 4.1 to 8.1 CPU minutes a sample against about 1 planned; the ring's drift after the settled start's code step stops some samples
   * - loop-long-runs
     - ``make loop-full`` failed in its analysis after 100 cycles at tt (doc/runs/loop_long.rst), and ``make loop-step`` has not run (about 135 CPU minutes, past the bench's time-out)
   * - crossing-pulse-ss-lowrc
     - The injection and replica paths run stops at its first time point at slow devices with low passives and 125 C; source stepping finds its operating point, and the mend in bench/model_runs.py is not made
   * - crossings-extracted
     - The pulse, power and model benches have not run at the crossings on this DCO and bias, and the loop, supply and timing benches are not run there
   * - review-R2-margin
     - The margin of one 0.8 GHz period of delay-line codes around the optimal and fallback edges is short at tt, N = 8 and at ff_n40C_1v89; the mend is a longer delay line
   * - detector-offset
     - In place the detector's decision turns between about 11 ps before and 8 ps after the injected fb edge (timing bench, former drawn DCO); a clock path 3 to 4 ps slower, prepared and not run, would centre it
   * - supply-bench-cost
     - The supply bench logged 22.6, 28.0 and 36.5 CPU minutes at tt, ss and ff in the CI run against its 12, 3.4, 4.3 and 9.9 of them for the path-share runs
   * - loop-fallback-ci
     - The fallback-mode loop runs outside CI (``make loop-fallback``) and has not run on the rebuilt DCO
   * - ci-time
     - The CI run took 50.0 minutes of wall time and 315.4 CPU minutes (user and system) on 8 cores, against about 200 CPU minutes for a machine of 2 cores to land inside CI's 120 minutes; the loop (95.3 CPU minutes over three corners), supply (87.1) and injection (33.0) benches are most of it
   * - logic-false-lock-flip
     - Two logic bench cases preloaded beyond the injection's lock range at N = 12 declare lock while the ring flips between its edges (listed misses)
   * - review-L12-handoff
     - The settling run's divider delay is the bench default of 300 ps, and no check fails a hand-off whose edge timing differs by more than 5 ps between the behavioural and the transistor ring
   * - review-L13-window
     - The settling run ends on the logic's settled flag, which holds for one gating period rather than two
   * - dco-settle-charge
     - The bypass's charge leaves the source gate up to 0.23 mV above vbp when settle falls, up to 0.12 % of ring frequency for the filter's 22 to 28 us; halves sized for equal charge or a dummy are not tried
   * - mismatch-mult
     - Multiplied devices draw one unit's mismatch in every bench but dco and dco_mismatch, since the netlists write m and the kit scales by mult
   * - review-R21-crossings
     - Eight mismatch samples hold the range at the two crossings that set its ends (3.0 and 4.5 % inside at the worst sample), but about 2 % sigma of frequency leaves three sigma within about 1 % of the bottom's 7.4 %, and no run has more samples
   * - review-R18-cold
     - The source's output conductance at the top code is 0.22 /V at ss, -40 C, 1.71 V (schematic), a point that the supply bench's corners do not run
   * - jitter-dither-budget
     - The frequency loop's dither between integer fine codes is 4.784, 4.826 and 5.106 ps rms at tt, ss and ff (CI run, model bench) of the estimate against its 3 ps share, so the 5 ps goal is missed at ff_n40C_1v89 while the 8 ps row holds
