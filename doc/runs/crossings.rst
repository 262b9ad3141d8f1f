Corner crossings
================

The locked corners pair slow devices with heat, low supply and high
passives, and fast devices with cold, high supply and low passives. The
specification's ranges (1.8 V +-5 %, -40 to 125 C) also allow the crossings
below, at which each block's shortest bench is run outside CI by
``make crossings``. The target runs ``signoff sim`` on
``bench/crossings.toml``, which is the sign-off configuration with the
crossing corners added and a few rows for the short block benches, one
bench at a time with one ngspice process, each in a folder under
build/crossings/ named after its bench and corner. signoff judged every
figure below against its row.

This record holds the runs on the redrawn DCO with the filtered source
gate (the source gate behind a kit resistor with a start-up bypass on
settle, the fine DAC steered at its units' drains, l = 4 source and DAC
units and the 1.066^b band ladder). The dco, coldstart and dco_mismatch
runs are on the bias with the lvt device beside the core's resistor-side
device (commit bfe474a) and the band search that may end in band 0 or 15
(commit c14971c). The blocks runs are on the set before them, whose
blocks and decks hold neither the bias nor the DCO.

View and netlists
-----------------

Every run simulated the extracted DCO and the schematics of the other
blocks with their wire loads. ``bench/crossings.toml`` includes the
sign-off configuration, whose ``[[cell]]`` entry for the DCO names
build/layout/dco_extracted.spice, made by ``make layout-extracted`` from
the drawing (sha256 6cff24578ba9 for every run here). The dco,
coldstart and dco_mismatch runs were started by hand with the commands
of ``make crossings`` (``signoff sim bench/crossings.toml BENCH --corner
NAME``, one ngspice process each), side by side under build/b1, and each
cold start took its corner's DCO ladder from the dco run there
(``AGORIA_DCO_TABLE``), as ``make crossings`` does.

The top level (spice/agoria.spice) instantiated the DCO with its former
ports, without settle, when the pulse, power and model benches last ran
here, and they stopped on its netlist ("Too few parameters for subcircuit
type dco"), so none of their figures exists at the crossings.

Crossings
---------

=======================  =======  ===========  ========  ========================
corner                   process  temperature  supply    resistors and capacitors
=======================  =======  ===========  ========  ========================
ss_n40C_1v71             ss       -40 C        1.71 V    high
ss_n40C_1v89             ss       -40 C        1.89 V    high
ff_125C_1v71             ff       125 C        1.71 V    low
ss_lowrc_n40C_1v71       ss       -40 C        1.71 V    low
ss_lowrc_n40C_1v89       ss       -40 C        1.89 V    low
ss_lowrc_125C_1v71       ss       125 C        1.71 V    low
ss_lowrc_125C_1v89       ss       125 C        1.89 V    low
ff_highrc_n40C_1v89      ff       -40 C        1.89 V    high
ff_highrc_n40C_1v71      ff       -40 C        1.71 V    high
ff_highrc_125C_1v71      ff       125 C        1.71 V    high
ff_highrc_125C_1v89      ff       125 C        1.89 V    high
=======================  =======  ===========  ========  ========================

Benches
-------

The DCO and bias use the dco bench. Each fine code (0 and 255) has one run
that steps through the 16 bands. A short probe of its first and last band
sets the run's time step (51.5 steps a period at its fastest band, 50
required) and each band's window (seven periods, 8 ns at least, starting
six periods after the band step). The ring starts in its running pattern
with the floating band plates and the ring supply at their running levels,
settle is high for the first band's first window and falls through a kit
buffer before the first band is measured again, and every window is judged
for drift (0.1 %) and for the source gate's offset from vbp (0.5 mV). The
delay line, detector and divider use the ``blocks`` bench, which holds the
model bench's delay-line and detector runs and a divider run at 1.2 and
1.4 GHz for N = 8, 10 and 12, clocked through a kit buffer. The pulse
generator and injection use the ``pulse`` bench, the whole set at 1.2 GHz
the power bench and the loop the model bench; none of them ran (see View
and netlists).

The logic's cold start uses the ``coldstart`` bench: agoria_ctrl in Icarus
under cocotb, closed around the loop model, from reset through start-up,
band search, calibration and tracking at N = 8, 10 and 12 in optimal-edge
mode. The model's DCO is the crossing's ladder from the dco bench, a line
through fine 0 and 255 of every band; its other tables (injection, delay
line, detector) are the logic bench's tables of the locked corner with the
same devices (ss_125C_1v71 or ff_n40C_1v89). A start counts as locked when
lock is declared with no range or calibration failure. The bias's
mismatch at the crossings uses the ``dco_mismatch`` bench of the sign-off
configuration (band 15 at fine 0 and band 0 at fine 255, eight fixed-seed
samples).

The supply, timing and loop benches are not run at the crossings. None is
a block's shortest bench, and each costs 15 CPU minutes or more a corner.

Results
-------

The limits of the ``crossing_*`` rows are the specification's (fine step
20 ps) or the architecture's block budgets (fine range 1.2 coarse steps, no
divider miscount). CPU is the bench's own logged ngspice time in seconds.
The dco bench ran at the crossing's own temperature only.

The DCO's range at every crossing, from one run of the dco bench each at the
crossing's temperature (runs ``build/b1/dco-*``). The point ss_n40C_1v71 is the
slow corner's range run at -40 C (build/b1/dco-ss_125C_1v71--40, the same
bench on the same netlists). Besides the range's ends the table gives band
14 at fine 0 and band 1 at fine 255, the ends of the span that a band search
could use before it was allowed to end in band 0 or 15. Every row was met.

=====================  ==========  ==========  ========  ========  ========  =======
crossing               f_low       f_high      overlap   band 14   band 1    CPU (s)
                       <= 0.8 GHz  >= 1.2 GHz  >= 3 %    fine 0    fine 255
=====================  ==========  ==========  ========  ========  ========  =======
ss_n40C_1v71           0.5317      1.4019      5.284 %   0.5644    1.3285    153
ss_n40C_1v89           0.5429      1.4420      5.590 %   0.5763    1.3658    139
ff_125C_1v71           0.6665      1.4094      4.580 %   0.7008    1.3594    132
ss_lowrc_n40C_1v71     0.7261      1.5566      5.494 %   0.7639    1.5013    149
ss_lowrc_n40C_1v89     0.7451      1.6120      6.051 %   0.7840    1.5542    152
ss_lowrc_125C_1v71     0.7067      1.4671      4.636 %   0.7425    1.4177    140
ss_lowrc_125C_1v89     0.7156      1.4941      4.780 %   0.7521    1.4432    139
ff_highrc_n40C_1v89    0.5079      1.3843      5.681 %   0.5397    1.3079    155
ff_highrc_n40C_1v71    0.4970      1.3501      5.712 %   0.5280    1.2761    151
ff_highrc_125C_1v71    0.5015      1.2954      3.887 %   0.5320    1.2276    143
ff_highrc_125C_1v89    0.5084      1.3183      3.883 %   0.5394    1.2488    142
=====================  ==========  ==========  ========  ========  ========  =======

The range's ends are 7.4 % inside the specification at the bottom (0.7451
GHz, slow devices with low passives, -40 C, 1.89 V) and 8.0 % at the top
(1.2954 GHz, fast devices with high passives, 125 C, 1.71 V). The least
overlap, 3.883 %, is at fast devices with high passives and 125 C.

With the bias's mismatch, eight samples at each of those two crossings
(runs ``build/b1/mm-*``, 195 and 218 CPU s for the eight):

=====================  ======================  ======================
crossing               band 15, fine 0 (GHz)   band 0, fine 255 (GHz)
=====================  ======================  ======================
ss_lowrc_n40C_1v89     0.7218 to 0.7760        1.5648 to 1.6740
ff_highrc_125C_1v71    0.4842 to 0.5230        1.2541 to 1.3484
=====================  ======================  ======================

The cold starts, from the ``coldstart`` bench on the dco runs' ladders
(runs ``build/b1/cold-*``). Every start locked, so crossing_cold_start reads 0
at every crossing. The codes are where acquisition handed over to
calibration.

=====================  ==================  ==================  ==================
crossing               N = 8               N = 10              N = 12
=====================  ==================  ==================  ==================
ss_lowrc_n40C_1v71     34.50 us, 14/110    34.40 us, 9/66      34.62 us, 5/82
ss_lowrc_n40C_1v89     34.50 us, 15/162    34.34 us, 10/106    34.64 us, 6/110
ss_lowrc_125C_1v71     34.50 us, 13/66     34.36 us, 9/166     35.84 us, 4/94
ss_lowrc_125C_1v89     39.68 us, 14/158    36.92 us, 9/126     34.64 us, 4/50
ff_highrc_n40C_1v71    34.34 us, 8/118     34.74 us, 4/90      34.16 us, 1/114
ff_highrc_n40C_1v89    34.34 us, 8/70      34.68 us, 4/38      34.28 us, 2/186
ff_highrc_125C_1v71    34.40 us, 8/150     34.66 us, 4/138     35.44 us, 1/190
ff_highrc_125C_1v89    34.34 us, 8/110     34.66 us, 4/98      34.20 us, 1/138
=====================  ==================  ==================  ==================

Each entry is the lock time and the band and fine code. N = 8 at slow
devices with low passives, -40 C and 1.89 V is the only start that ends in
an end band (band 15). The cold starts cost 1.8 to 2.5 CPU s each.

The delay line, detector and divider, from the blocks bench of the set
before (``build/crossings/blocks-*``). Every row was met. Neither these blocks
nor their decks hold the bias or the DCO. The detector's offset has no
row.

=====================  =========  ==========  =========  ==========  =======
crossing               fine step  fine range  detector   divider     CPU (s)
                       <= 20 ps   >= 1.2      no row     0 off
=====================  =========  ==========  =========  ==========  =======
ss_n40C_1v71           3.82 ps    1.506       -24.71 ps  0 of 24     64
ss_n40C_1v89           3.76 ps    1.585       -18.72 ps  0 of 24     59
ff_125C_1v71           3.53 ps    1.317       -12.77 ps  0 of 24     63
ss_lowrc_125C_1v71     4.60 ps    1.295       -17.22 ps  0 of 24     62
ss_lowrc_125C_1v89     4.27 ps    1.329       -14.17 ps  0 of 24     62
ff_highrc_n40C_1v89    2.55 ps    1.493       -12.55 ps  0 of 24     69
ff_highrc_n40C_1v71    2.73 ps    1.464       -15.70 ps  0 of 24     58
=====================  =========  ==========  =========  ==========  =======

Misses
------

No row that ran missed. The pulse bench's lock range and replica rows and
the power and model benches have no figure at any crossing, so this record
says nothing of the injection, the pulse generators, the whole set at
1.2 GHz or the loop model's own block runs at the crossings. The cold
starts hold the crossing's DCO ladder but the locked corner's injection,
delay-line and detector tables.

Not run
-------

The pulse, power and model benches were not run in this set. When they
were last started (the bias before bfe474a, the top level without settle)
the pulse bench at six crossings, the power bench at four and the model
bench at one stopped on the top level's netlist before any simulation.
The blocks bench was not run again, since its blocks and decks hold
neither the bias nor the DCO. The injection bench's held runs and the
supply, timing and loop benches were not run (see Benches), nor was
``make crossings`` as one command on this set.

CPU
---

The eleven dco runs logged 132 to 155 CPU s of ngspice each (1,595 s in
all, 18,000 to 19,300 time points a run and 3,000 in its probes), the
two mismatch runs 195 and 218 CPU s for their eight samples, and the 24
cold starts 1.8 to 2.5 CPU s each. They ran side by side with one ngspice
process each, beside other work on the machine. The blocks runs of the
set before logged 437 CPU s for seven crossings.
