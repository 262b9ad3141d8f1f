Corner crossings
================

The locked corners pair slow devices with heat, low supply and high
passives, and fast devices with cold, high supply and low passives. The
specification's ranges (1.8 V +-5 %, -40 to 125 C) also allow the crossings
below, at which each block's shortest bench was run once, outside CI, with
``make crossings``. The target runs ``signoff sim`` on
``bench/crossings.toml``, which is the sign-off configuration with the
crossing corners added and a few rows for the short block benches, one
bench at a time with one ngspice process, each in a folder under
build/crossings/ named after its bench and corner. signoff judged every
figure below against its row.

This record is the third set of runs. The first was on the DCO's schematic
with wire loads, the second on the former drawn DCO, and both are in this
file's history. This set is on the redrawn DCO with the new control port:
the source gate behind a kit resistor with a start-up bypass on settle, the
fine DAC steered at its units' drains, l = 4 source and DAC units and the
re-centred band ladder. The column "former DCO" gives the second set's
figure for comparison.

View and netlists
-----------------

Every run simulated the extracted DCO and the schematics of the other
blocks with their wire loads. ``bench/crossings.toml`` includes the
sign-off configuration, whose ``[[cell]]`` entry for the DCO names
build/layout/dco_extracted.spice, made by ``make layout-extracted`` from
the drawing before these runs (sha256 6cff24578ba9, the same at the start
and end of every run). The drawing's last revision of this round, extracted
again after the runs, gives the same netlist byte for byte. The bias is the schematic with the four-times-wider
core pair on the new source unit. The dco bench was that of commit d9f6a89
(bench/dco.py).

The top level (spice/agoria.spice) still instantiates the DCO with its
former ports, without settle. Every bench that builds its decks from the
top level stopped on its netlist ("Too few parameters for subcircuit type
dco"): the pulse, power and model benches, at every crossing, so none of
their figures exists in this set.

Crossings
---------

=======================  =======  ===========  ========  ========================
corner                   process  temperature  supply    resistors and capacitors
=======================  =======  ===========  ========  ========================
ss_n40C_1v71             ss       -40 C        1.71 V    high
ss_n40C_1v89             ss       -40 C        1.89 V    high
ff_125C_1v71             ff       125 C        1.71 V    low
ss_lowrc_125C_1v71       ss       125 C        1.71 V    low
ss_lowrc_125C_1v89       ss       125 C        1.89 V    low
ff_highrc_n40C_1v89      ff       -40 C        1.89 V    high
ff_highrc_n40C_1v71      ff       -40 C        1.71 V    high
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

The supply, timing and loop benches are not run at the crossings. None is
a block's shortest bench, and each costs 15 CPU minutes or more a corner.

Results
-------

The limits of the ``crossing_*`` rows are the specification's (fine step
20 ps) or the architecture's block budgets (fine range 1.2 coarse steps, no
divider miscount). CPU is the bench's own logged ngspice time in seconds.
The dco bench ran at the crossing's own temperature only.

The DCO's range at every crossing, from one run of the dco bench each at the
crossing's temperature. The slow corner's range rows at -40 C are the point
ss_n40C_1v71, so that line comes from the dco bench at ss_125C_1v71, -40 C
(build/dco-ss_125C_1v71), the same bench on the same netlists. Every row was
met.

=====================  ==========  ==========  ========  =======  ==========================
crossing               f_low       f_high      overlap   CPU (s)  former DCO
                       <= 0.8 GHz  >= 1.2 GHz  >= 3 %             (f_low, f_high, overlap)
=====================  ==========  ==========  ========  =======  ==========================
ss_n40C_1v71           0.6044      1.5729      4.495 %   145      CI's run
ss_n40C_1v89           0.6215      1.6342      5.104 %   152      0.6270, 1.4039, 6.002 %
ff_125C_1v71           0.6364      1.3492      4.660 %   122      0.6966, 1.2731, 5.394 %
ss_lowrc_125C_1v71     0.7562      1.5611      4.394 %   179      0.7835, 1.4052, 5.299 %
ss_lowrc_125C_1v89     0.7681      1.5958      4.605 %   142      **0.8111**, 1.4599, 5.404 %
ff_highrc_n40C_1v89    0.5001      1.3639      5.713 %   152      0.5285, 1.2171, 6.479 %
ff_highrc_n40C_1v71    0.4798      1.3056      5.788 %   152      0.4976, **1.1463**, 6.558 %
=====================  ==========  ==========  ========  =======  ==========================

The range's ends are now 4.0 % inside the specification at the bottom
(0.7681 GHz at ss_lowrc_125C_1v89) and 8.8 % at the top (1.3056 GHz at
ff_highrc_n40C_1v71), where the former DCO missed by 1.4 % and 4.5 %. The
least overlap between bands, 4.394 % at ss_lowrc_125C_1v71, is lower than
the former DCO's at every crossing, because the wider ladder (1.066 a band)
spends the fine range's margin. Within every window the frequency moved by
0.024 % or less between the halves, and the source gate sat 0.199 mV or
less off vbp (ff_125C_1v71, where vbp is highest); across settle's fall
band 0 moved by +0.009 % (ss_n40C_1v71) to -0.108 % (ff_125C_1v71), the
charge that the bypass leaves on the gate. At ss_lowrc_125C_1v71 ngspice
stopped the fine 255 run once on a vanishing time step at a band step, and
the bench ran it again with a step 0.1 ps shorter, as it does; its CPU
includes both.

The delay line, detector and divider, from the blocks bench. Every row was
met. The delay line's and divider's figures equal the second set's, since
neither these blocks nor their decks hold the DCO. The detector's offset
has no row.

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
the power and model benches have no figure at any crossing (see View and
netlists), so this set says nothing of the injection, the pulse
generators, the whole set at 1.2 GHz or the loop on the new DCO. They need
the top level's DCO instance to carry settle, driven as the logic drives
it, and then one more run of ``make crossings``.

Not run
-------

The pulse bench at six crossings, the power bench at four and the model
bench at one were started and stopped on the top level's netlist before
any simulation. The dco bench was not run at ss_n40C_1v71 as a crossing,
since the slow corner's -40 C run is that point. The injection bench's
held runs, the supply, timing and loop benches were not run (see
Benches).

CPU
---

``make crossings`` took 32.5 minutes of wall time and 29.8 CPU minutes in
all (user 29.2, system 0.6), one bench at a time with one ngspice process,
beside other work on the machine (load average about 8 on 8 cores). The
benches' own ngspice time was 899 CPU s for the six dco runs (122 to 179 s
each, 17,300 to 20,900 time points a run and 3,000 in its probes) and
437 CPU s for the seven blocks runs. The stopped benches took a few seconds
each.
