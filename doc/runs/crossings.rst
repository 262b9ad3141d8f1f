Corner crossings
================

The locked corners pair slow devices with heat, low supply and high
passives, and fast devices with cold, high supply and low passives. The
specification's ranges (1.8 V +-5 %, -40 to 125 C) also allow the crossings
below, at which each block's shortest bench was run once, outside CI, with
the commands of ``make crossings``. The target runs ``signoff sim`` on
``bench/crossings.toml``, which is the sign-off configuration with the
crossing corners added and a few rows for the short block benches, and
signoff judged every figure below against its row unless a row says
otherwise. The runs went one ngspice process a bench, at most two benches
at a time, each in a folder named as the target names it (bench and
corner, with ``-again`` for a second run).

The first set of runs, on the DCO's schematic with wire loads before the
layout, is summarised in the column "schematic" of each table. This record
is the second set, on the drawn DCO's extracted netlist.

View and netlists
-----------------

Every run simulated the extracted DCO and the schematics of the other
blocks with their wire loads. ``bench/crossings.toml`` includes the
sign-off configuration, whose ``[[cell]]`` entry for the DCO names
build/layout/dco_extracted.spice as its extracted netlist. In each run's
cells netlist, which signoff writes into the run's folder and the benches
include, the DCO's subcircuit is headed "dco, extracted by the project",
and its body equals build/layout/dco_extracted.spice line for line (sha256
dfb8955af57a, built before these runs and not rebuilt). signoff's summary
lines say "met on the schematic" and then name the blocks that are
schematics, which never include the DCO (for the dco bench, the bias
alone). The crossing benches had looked for "extracted by
Magic" in the cells netlist, which signoff writes only for its own
extraction, and so labelled the first pulse run "schematic"; they now read
the DCO's heading (``dco_view``).

The runs used the working copy, while the delay line and some benches'
support code were being changed in it. The delay line's refi buffer moved
from tap 16 to tap 18 between the first two pulse runs, so each pulse run
below names the tap in its cells netlist. Every blocks, power and model run
had tap 18. The detector (spice/bbpd.spice) was as committed in every run
but the last three. Those, a pulse run at each slow crossing with low
passives and a blocks run at 1.71 V, had the detector with buffers on its
three inputs that was then in the working copy.

The runs used the machine's python3 rather than the project's virtual
environment, which ``make`` puts first on the path. That changed nothing in
the benches' own figures, but the model bench's cold start needs cocotb from
the environment, so its first run lost its lock-time figures and was run
again with the environment.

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

Each block's bench is the shortest one that shows it working. The DCO and
bias use the dco bench (every band at both fine ends after settling). The
pulse generator and injection use the ``pulse`` bench. It finds the codes
for N = 12, settles the free ring, fires twelve single pulses across one
ring period and predicts the lock range with one pulse in four skipped from
that phase response. It then times the injection and replica paths, with
the output buffer's replica, the delay line and the detector, in the model
bench's block run. The delay line, detector and divider use the ``blocks``
bench, which holds the model bench's delay-line and detector runs and a
divider run at 1.2 and 1.4 GHz for N = 8, 10 and 12, clocked through a kit
buffer. The whole set at 1.2 GHz uses the power bench, whose top-level deck
holds every analog block, the detector too, and which fails unless the ring
holds injection lock at N = 12. The loop is covered by the model bench
(block runs at the crossing, the loop model built from them and the RTL's
cold start on that model), which is the shortest bench of the loop.

The supply, timing and loop benches were not run at the crossings. None is
a block's shortest bench. The loop bench costs about 45 CPU minutes a
corner, and the model bench stands in for it here. The supply bench costs
16 CPU minutes or more a corner, and its row already misses at the locked
corners. The timing bench costs 12.5 to 14.5 CPU minutes a mismatch sample,
and with the extracted DCO it stopped on its lock check.

Results
-------

The limits of the ``crossing_*`` rows are the specification's (fine step
20 ps, lock range 0.5 %) or the architecture's block budgets (fine range
1.2 coarse steps, replica within a quarter output period, no divider
miscount). The lock range here is predicted from single pulses and is not
the injection bench's figure from held runs. The power row holds at the
typical corner only, so the power bench's figure is shown against no limit;
the bench itself fails unless the ring locks. CPU is each run's user and
system time as measured around ``signoff sim``.

slow and cold, 1.71 V (ss_n40C_1v71)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted DCO, other blocks as schematics. The DCO's own bench is not
repeated here, because CI runs the slow corner's range rows at -40 C, which
is this point. The first pulse run had refi at tap 16 and took its codes
from the band scan, so its ring ran 2.3 % below 1.2 GHz. The second, with
tap 18 and the codes set again from the settled ring, is the one judged.
The model bench's first run (475 CPU s) lost its cold start, which needs
cocotb from the project's environment, and so signoff judged none of its
rows; the run below had the environment. Its phase margin is the DLL's at
N = 10, 0.4 degrees above the row. In fallback mode the model gives a lock
time of 32.89 us and 5.742 ps of jitter, rows without a limit.

=========  ======  ============================  ==========  ========  ========  ==============
block      bench   figure                        limit       verdict   CPU (s)   schematic
=========  ======  ============================  ==========  ========  ========  ==============
injection  pulse   lock range 0.935 %            >= 0.5 %    met       250       1.395 %
pulsegen   pulse   replica -125.8 ps             <= 208 ps   met       same run  -72.8 ps
injection  pulse   lock range 0.988 % (tap 16)   >= 0.5 %    met       219       1.395 %
pulsegen   pulse   replica -119.7 ps (tap 16)    <= 208 ps   met       same run  -72.8 ps
dcdl       blocks  fine step 3.82 ps             <= 20 ps    met       95        3.84 ps
dcdl       blocks  fine range 1.506 steps        >= 1.2      met       same run  1.506
detector   blocks  offset, fb leads by 19.17 ps  no row                same run  19.2 ps
divider    blocks  0 of 24 periods off           0           met       same run  0
whole set  power   8.035 mW, locked at 1.2 GHz   lock        met       450       6.939 mW
loop       model   bandwidth 0.3277 MHz          <= 1 MHz    met       500       not run
loop       model   phase margin 60.36 deg        >= 60 deg   met       same run  not run
loop       model   jitter 5.742 ps               <= 8 ps     met       same run  not run
loop       model   lock time 31.6 us             <= 40 us    met       same run  not run
=========  ======  ============================  ==========  ========  ========  ==============

slow and cold, 1.89 V (ss_n40C_1v89)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted DCO, other blocks as schematics, refi at tap 18.

=========  ======  ============================  ==========  ========  ========  ==============
block      bench   figure                        limit       verdict   CPU (s)   schematic
=========  ======  ============================  ==========  ========  ========  ==============
DCO, bias  dco     f_low 0.6270 GHz              <= 0.8 GHz  met       252       0.6003 GHz
DCO, bias  dco     f_high 1.4039 GHz             >= 1.2 GHz  met       same run  1.5057 GHz
DCO, bias  dco     overlap 6.002 %               >= 3 %      met       same run  5.340 %
injection  pulse   lock range 1.213 %            >= 0.5 %    met       235       not run
pulsegen   pulse   replica -81.0 ps              <= 208 ps   met       same run  not run
dcdl       blocks  fine step 3.76 ps             <= 20 ps    met       92        not run
dcdl       blocks  fine range 1.585 steps        >= 1.2      met       same run  not run
detector   blocks  offset, fb leads by 17.76 ps  no row                same run  not run
divider    blocks  0 of 24 periods off           0           met       same run  not run
=========  ======  ============================  ==========  ========  ========  ==============

fast and hot, 1.71 V (ff_125C_1v71)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted DCO, other blocks as schematics. The first pulse run had refi at
tap 16 and its ring 1.9 % below 1.2 GHz; the second had tap 18 and the
codes set again. In fallback mode the model gives a lock time of 33.21 us
and 4.228 ps of jitter.

=========  ======  ============================  ==========  ========  ========  ==============
block      bench   figure                        limit       verdict   CPU (s)   schematic
=========  ======  ============================  ==========  ========  ========  ==============
DCO, bias  dco     f_low 0.6966 GHz              <= 0.8 GHz  met       189       0.7057 GHz
DCO, bias  dco     f_high 1.2731 GHz             >= 1.2 GHz  met       same run  1.4218 GHz
DCO, bias  dco     overlap 5.394 %               >= 3 %      met       same run  5.166 %
injection  pulse   lock range 1.171 %            >= 0.5 %    met       224       1.323 %
pulsegen   pulse   replica -43.2 ps              <= 208 ps   met       same run  +6.9 ps
injection  pulse   lock range 1.182 % (tap 16)   >= 0.5 %    met       175       1.323 %
pulsegen   pulse   replica -41.2 ps (tap 16)     <= 208 ps   met       same run  +6.9 ps
dcdl       blocks  fine step 3.53 ps             <= 20 ps    met       90        3.53 ps
dcdl       blocks  fine range 1.317 steps        >= 1.2      met       same run  1.317
detector   blocks  offset, fb leads by 10.24 ps  no row                same run  10.2 ps
divider    blocks  0 of 24 periods off           0           met       same run  0
whole set  power   6.956 mW, locked at 1.2 GHz   lock        met       369       6.097 mW
loop       model   bandwidth 0.2289 MHz          <= 1 MHz    met       293       not run
loop       model   phase margin 78.30 deg        >= 60 deg   met       same run  not run
loop       model   jitter 4.228 ps               <= 8 ps     met       same run  not run
loop       model   lock time 32.1 us             <= 40 us    met       same run  not run
=========  ======  ============================  ==========  ========  ========  ==============

slow devices with low passives, 125 C, 1.71 V (ss_lowrc_125C_1v71)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted DCO, other blocks as schematics, refi at tap 18, detector as
committed in the first runs.

=========  ======  ============================  ==========  ============  ========  ==============
block      bench   figure                        limit       verdict       CPU (s)   schematic
=========  ======  ============================  ==========  ============  ========  ==============
DCO, bias  dco     f_low 0.7835 GHz              <= 0.8 GHz  met           179       0.7896 GHz
DCO, bias  dco     f_high 1.4052 GHz             >= 1.2 GHz  met           same run  1.5452 GHz
DCO, bias  dco     overlap 5.299 %               >= 3 %      met           same run  5.239 %
injection  pulse   none, paths run stopped       >= 0.5 %    not measured  205       not measured
pulsegen   pulse   none, paths run stopped       <= 208 ps   not measured  same run  not measured
injection  pulse   none, paths run stopped (*)   >= 0.5 %    not measured  204       not measured
pulsegen   pulse   none, paths run stopped (*)   <= 208 ps   not measured  same run  not measured
dcdl       blocks  fine step 4.60 ps             <= 20 ps    met           90        4.65 ps
dcdl       blocks  fine range 1.295 steps        >= 1.2      met           same run  1.295
detector   blocks  offset, fb leads by 13.16 ps  no row                    same run  13.2 ps
divider    blocks  0 of 24 periods off           0           met           same run  0
dcdl       blocks  fine step 4.60 ps (*)         <= 20 ps    met           94        4.65 ps
dcdl       blocks  fine range 1.295 steps (*)    >= 1.2      met           same run  1.295
detector   blocks  offset, fb leads by 17.22 ps  no row                    same run  13.2 ps
                   (*)
divider    blocks  0 of 24 periods off (*)       0           met           same run  0
whole set  power   7.814 mW, locked at 1.2 GHz   lock        met           335       not run
=========  ======  ============================  ==========  ============  ========  ==============

Rows marked (*) are the second runs, with the detector's input buffers.
The first pulse run's phase response passed before its paths run stopped,
and its comment line predicts +1.387 / -0.857 % at N = 12, with the ring
1.55 % below 1.2 GHz (this run came before the codes were set again from
the settled ring). The second, at 1.20028 GHz, predicts +1.330 / -0.831 %.
signoff judged neither.

slow devices with low passives, 125 C, 1.89 V (ss_lowrc_125C_1v89)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted DCO, other blocks as schematics, refi at tap 18, detector as
committed in the first runs. The dco bench stopped on its own check of at
least 50 time steps a period (48.2 at band 0, fine 0, 1.3375 GHz), after
measuring every band, so signoff judged no DCO row here. The same two decks run again with a
13.5 ps step (55.4 and 50.7 steps a period) gave the figures below, which
differ from the stopped run's by less than 0.03 %; they were measured with
the bench's own functions but not judged by signoff.

=========  ======  ============================  ==========  ============  =========  ==============
block      bench   figure                        limit       verdict       CPU (s)    schematic
=========  ======  ============================  ==========  ============  =========  ==============
DCO, bias  dco     f_low 0.8111 GHz              <= 0.8 GHz  **missed**    221 + 241  0.8176 GHz
DCO, bias  dco     f_high 1.4599 GHz             >= 1.2 GHz  met           same runs  1.6087 GHz
DCO, bias  dco     overlap 5.404 %               >= 3 %      met           same runs  5.314 %
injection  pulse   none, paths run stopped       >= 0.5 %    not measured  248        not run
pulsegen   pulse   none, paths run stopped       <= 208 ps   not measured  same run   not run
injection  pulse   none, paths run stopped (*)   >= 0.5 %    not measured  178        not run
pulsegen   pulse   none, paths run stopped (*)   <= 208 ps   not measured  same run   not run
dcdl       blocks  fine step 4.27 ps             <= 20 ps    met           94         not run
dcdl       blocks  fine range 1.329 steps        >= 1.2      met           same run   not run
detector   blocks  offset, fb leads by 13.20 ps  no row                    same run   not run
divider    blocks  0 of 24 periods off           0           met           same run   not run
=========  ======  ============================  ==========  ============  =========  ==============

Rows marked (*) are the second run, with the detector's input buffers. Both
pulse runs' phase responses, at 1.20042 GHz after the codes were set again,
predict +1.387 / -1.007 % at N = 12 (not judged).

fast devices with high passives, -40 C, 1.89 V (ff_highrc_n40C_1v89)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted DCO, other blocks as schematics, refi at tap 18. The first pulse
run stopped after 19 CPU seconds because 1.2 GHz lay above band 0 at fine
128 (1.1825 GHz). With the band pick carried past the scan, the second ran
at band 0, fine 162, where the ring settled 3.4 % below 1.2 GHz, and gave
1.477 % and -34.1 ps (277 CPU s). The third set the codes again from the
settled ring (band 0, fine 244, 1.20016 GHz) and is the one judged. The
model bench stopped in its DCO sweep, before any row's figure (see Misses).

=========  ======  ============================  ==========  ========  ========  ==============
block      bench   figure                        limit       verdict   CPU (s)   schematic
=========  ======  ============================  ==========  ========  ========  ==============
DCO, bias  dco     f_low 0.5285 GHz              <= 0.8 GHz  met       203       0.5077 GHz
DCO, bias  dco     f_high 1.2171 GHz             >= 1.2 GHz  met       same run  1.3279 GHz
DCO, bias  dco     overlap 6.479 %               >= 3 %      met       same run  5.399 %
injection  pulse   lock range 1.410 %            >= 0.5 %    met       293       1.525 %
pulsegen   pulse   replica -40.3 ps              <= 208 ps   met       same run  +9.6 ps
dcdl       blocks  fine step 2.55 ps             <= 20 ps    met       88        2.61 ps
dcdl       blocks  fine range 1.493 steps        >= 1.2      met       same run  1.492
detector   blocks  offset, fb leads by 13.14 ps  no row                same run  13.1 ps
divider    blocks  0 of 24 periods off           0           met       same run  0
whole set  power   8.194 mW, locked at 1.2 GHz   lock        met       552       not run
loop       model   none, sweep stopped           as above    not       104       not run
                                                             measured
=========  ======  ============================  ==========  ========  ========  ==============

fast devices with high passives, -40 C, 1.71 V (ff_highrc_n40C_1v71)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Extracted DCO, other blocks as schematics, refi at tap 18. The DCO's
highest frequency is under 1.2 GHz here, so the pulse and power benches,
which need N = 12, were not run.

=========  ======  ============================  ==========  ==========  ========  ==============
block      bench   figure                        limit       verdict     CPU (s)   schematic
=========  ======  ============================  ==========  ==========  ========  ==============
DCO, bias  dco     f_low 0.4976 GHz              <= 0.8 GHz  met         212       0.4771 GHz
DCO, bias  dco     f_high 1.1463 GHz             >= 1.2 GHz  **missed**  same run  1.2433 GHz
DCO, bias  dco     overlap 6.558 %               >= 3 %      met         same run  5.531 %
dcdl       blocks  fine step 2.73 ps             <= 20 ps    met         81        not run
dcdl       blocks  fine range 1.464 steps        >= 1.2      met         same run  not run
detector   blocks  offset, fb leads by 14.62 ps  no row                  same run  not run
divider    blocks  0 of 24 periods off           0           met         same run  not run
=========  ======  ============================  ==========  ==========  ========  ==============

Figures without a row, from the same runs: the injection pulse at N = 12 is
319.5 ps wide at ss_n40C_1v71, 277.6 ps at ss_n40C_1v89, 220.6 ps at
ff_125C_1v71 and 230.5 ps at ff_highrc_n40C_1v89, against about 210 ps
planned. The delay line's coarse step is 158.75, 143.20, 161.31, 220.65,
199.28, 103.78 and 114.41 ps at the seven crossings in the order of the
crossings table. With refi at tap 18, refi leaves the delay line 317 ps
(ss_n40C_1v71) and 323 ps (ff_125C_1v71) later than at tap 16. The power
bench held the ring at band 1, fine 127 (ss_n40C_1v71), band 1, fine 205
(ff_125C_1v71), band 4, fine 152 (ss_lowrc_125C_1v71) and band 0, fine 242
(ff_highrc_n40C_1v89), each with an output period of 833.7 to 834.2 ps.

Misses
------

DCO range over the crossings of passives against transistors. The
extracted DCO's lowest band runs at 0.8111 GHz at ss_lowrc_125C_1v89, 1.4 %
above the specification's 0.8 GHz, and its highest frequency is 1.1463 GHz
at ff_highrc_n40C_1v71, 4.5 % under 1.2 GHz, so N = 12 cannot be reached
there at all. At ff_highrc_n40C_1v89 the top has 1.4 % to spare. Against
the schematic, extraction took about 8 % off the top at high passives and
0.8 % off the bottom at low passives, so the ladder is now short at both
ends. Mending it needs about 1.5 % more reach downward at slow devices with
low passives and 5 % more upward at fast devices with high passives, cold
and at low supply. The ways proposed, none tried, are a wider band ladder
(near 1.058 a band) with less fixed capacitance on the ring nodes, or a
ring current that follows the MIM capacitor's corner rather than the poly
resistor's, since on the schematic the passives alone moved the band
ladder by about 30 % at slow devices. Any of them changes spice/dco.spice and needs a new layout and
extraction.

dco bench's time step at the fastest crossing. At ss_lowrc_125C_1v89 the
bench's fixed steps (15.5 ps at fine 0 and 14 ps at fine 255) give 48.2
and 48.9 steps a period at band 0, under the bench's own 50, so the bench
stops before it prints its figures. A 13.5 ps step for both runs (about
13 % more CPU, some 30 CPU s a corner) was enough here and left the figures
within 0.03 %. The
mend is in the dco bench, outside the crossing benches.

Model bench's DCO sweep at fast devices with high passives. At
ff_highrc_n40C_1v89 the model bench stopped in its first run ("no fb edges
follow the ring's edges"). Its sweep holds each point for 5 ns after
1.5 ns of settling, meant to give three periods of the lowest band. Band 15
at fine 0 runs near 0.53 GHz there, so the window holds three ring rises,
and the last has no fb rise after it inside the window. The ring and the
output buffer work (fb swings rail to rail at every point). The mend is a
longer sweep window, about 6 ns, or fb's delay taken from the points with
enough edges, in the model bench's support code; its cost is a few CPU
seconds.

Injection and replica paths at slow devices with low passives, 125 C. The
pulse bench's paths run (delay line, both pulse generators, the output
buffer's replica and the detector, with the DCO held off) finds its
operating point only by gmin stepping at ss_lowrc_125C_1v71 and at
ss_lowrc_125C_1v89, and then stops at its first time point ("Timestep too
small; initial timepoint"), so neither crossing has a lock range or replica
figure. The phase responses before it passed (predicted +1.387 / -0.857 %
and +1.387 / -1.007 %). The detector with input buffers, changed in the
working copy during these runs, stopped the same way at both crossings.
Copies of the paths deck at ss_lowrc_125C_1v71 (about 15 CPU s each) show
that the detector is not what stops it on the present netlists. With the
detector's latch set by an initial condition the deck still stops, with the
detector left out it stops, and so it does with the DCO left out. With
either pulse generator left out, or the output buffer's replica, it runs to
its end. With the whole deck and the operating point found by source
stepping instead of gmin stepping (``.options gminsteps=0``) it runs to its
end as well, with inj rising 4647 ps after ref, a 272 ps pulse and repinj
362 ps after inj, against 201 to 329 ps at the other crossings. So the stop is the
operating point that gmin stepping leaves, not a block that fails. The mend
is in the paths run of the model bench's support code (source stepping, or
a node set for the deck's latching nodes), which the model bench shares;
the pulse bench at both crossings then costs about 4 CPU minutes each. A
defined power-up state for the detector's latches is still worth having,
but these runs do not show that it is needed.

Not run
-------

The following were not run at the crossings. The dco bench at ss_n40C_1v71
is covered by CI's range rows at -40 C at the slow corner. The pulse and
power benches at ff_highrc_n40C_1v71 need N = 12, which the DCO cannot
reach there. The power bench at ss_n40C_1v89 and ss_lowrc_125C_1v89 was
left out for CPU (6 to 9 CPU minutes a run), and so was the model bench at
ss_n40C_1v89, ss_lowrc_125C_1v89 and ff_highrc_n40C_1v71 (5 to 8 CPU
minutes). At ss_lowrc_125C_1v71 the model bench would stop in the same
paths run as the pulse bench. The injection bench's held runs and its
N = 8 and 10 were not run, nor were the supply, timing and loop benches
(reasons under Benches). The logic has no crossing: the flow bench times it
at its Liberty slow and fast corners.

CPU
---

Each figure is the run's user and system time around ``signoff sim``, in
seconds; a second figure after a plus is a second run at that crossing. All
runs together took 7,807 CPU seconds (130 minutes). Another 20 went to the
first pulse run at ff_highrc_n40C_1v89, which stopped at its band pick, and
about 135 to nine copies of the paths deck at ss_lowrc_125C_1v71. The runs
shared the machine with other work, with at most two of them at a time.

===================  =========  =========  ==========  =========  =========
corner               dco        pulse      blocks      power      model
===================  =========  =========  ==========  =========  =========
ss_n40C_1v71         CI         219 + 250  95          450        475 + 500
ss_n40C_1v89         252        235        92
ff_125C_1v71         189        175 + 224  90          369        293
ss_lowrc_125C_1v71   179        205 + 204  90 + 94     335
ss_lowrc_125C_1v89   221 + 241  248 + 178  94
ff_highrc_n40C_1v89  203        277 + 293  88          552        104
ff_highrc_n40C_1v71  212                   81
===================  =========  =========  ==========  =========  =========

The dco bench costs 173 to 245 CPU seconds a crossing on the extracted DCO,
against 276 to 430 on the schematic before the layout. The pulse bench's
second settling run, which sets the codes again from the settled ring,
adds 36 to 41 CPU seconds. The power bench costs 5.5 to 9.1 CPU minutes,
and the model bench 4.8 to 8.2 with one ngspice process.
