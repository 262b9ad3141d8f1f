Corner crossings
================

The locked corners pair slow devices with heat, low supply and high
passives, and fast devices with cold, high supply and low passives. The
specification's ranges (1.8 V +-5 %, -40 to 125 C) also allow the crossings
below, at which each block's shortest bench was run once, outside CI, with
``make crossings``. The target runs ``signoff sim`` on
``bench/crossings.toml``, which is the sign-off configuration with the
crossing corners added and a few rows for the short block benches, and
signoff judged every figure below against its row. Every figure is from the
schematic with its wire loads. Every run used spice/dco.spice as committed,
with its wire loads (sha256 d209a0bba7a7, logged by each run), and the runs
went one ngspice process at a time. While they ran, spice/dco.spice was
being changed in the working copy, so the runs were made in an export of
the committed tree with the crossing files added. They must be made again
once the drawn DCO and its extracted netlist are in the tree.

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

The DCO's range rows already run at -40 C at the slow corner in CI, and
ss_n40C_1v71 is that point, so the DCO was run slow and cold at the other
supply end. The other blocks were run slow and cold at 1.71 V, their slower
supply end. With passives against transistors the DCO was run at both
supply ends, because the supply moves its range by 3 to 7 %.

Each block's bench is the shortest one that shows it working. The DCO and
bias use the dco bench (every band at both fine ends after settling). The
pulse generator and injection use the ``pulse`` bench. It finds the codes
for N = 12, settles the free ring and fires twelve single pulses across one
ring period, and predicts the lock range with one pulse in four skipped
from that phase response. It then times the injection and replica paths
with the model bench's block run. The delay line, detector and divider use
the ``blocks`` bench, which holds the model bench's delay-line and detector
runs and a divider run at 1.2 and 1.4 GHz for N = 8, 10 and 12, clocked
through a kit buffer. The whole set at 1.2 GHz uses the power bench, which
fails unless the ring holds injection lock at N = 12.

Results
-------

A run is named by its folder under build/crossings/. The limits of the
``crossing_*`` rows are the specification's (fine step 20 ps, lock range
0.5 %) or the architecture's block budgets (fine range 1.2 coarse steps, replica
within a quarter output period, no divider miscount). The lock range here
is predicted from single pulses and is not the injection bench's figure
from held runs.

=========  ===================  ===========================  ========================  ================  ==========================
block      crossing             figure                       row                       verdict           run
=========  ===================  ===========================  ========================  ================  ==========================
DCO, bias  ss_n40C_1v89         f_low 0.6003 GHz             range_low                 met               dco-ss_n40C_1v89
DCO, bias  ss_n40C_1v89         f_high 1.5057 GHz            range_high                met               dco-ss_n40C_1v89
DCO, bias  ss_n40C_1v89         overlap 5.340 %              band_overlap              met               dco-ss_n40C_1v89
DCO, bias  ff_125C_1v71         f_low 0.7057 GHz             range_low                 met               dco-ff_125C_1v71
DCO, bias  ff_125C_1v71         f_high 1.4218 GHz            range_high                met               dco-ff_125C_1v71
DCO, bias  ff_125C_1v71         overlap 5.166 %              band_overlap              met               dco-ff_125C_1v71
DCO, bias  ss_lowrc_125C_1v71   f_low 0.7896 GHz             range_low                 met               dco-ss_lowrc_125C_1v71
DCO, bias  ss_lowrc_125C_1v71   f_high 1.5452 GHz            range_high                met               dco-ss_lowrc_125C_1v71
DCO, bias  ss_lowrc_125C_1v71   overlap 5.239 %              band_overlap              met               dco-ss_lowrc_125C_1v71
DCO, bias  ss_lowrc_125C_1v89   f_low 0.8176 GHz             range_low                 **missed**        dco-ss_lowrc_125C_1v89
DCO, bias  ss_lowrc_125C_1v89   f_high 1.6087 GHz            range_high                met               dco-ss_lowrc_125C_1v89
DCO, bias  ss_lowrc_125C_1v89   overlap 5.314 %              band_overlap              met               dco-ss_lowrc_125C_1v89
DCO, bias  ff_highrc_n40C_1v89  f_low 0.5077 GHz             range_low                 met               dco-ff_highrc_n40C_1v89
DCO, bias  ff_highrc_n40C_1v89  f_high 1.3279 GHz            range_high                met               dco-ff_highrc_n40C_1v89
DCO, bias  ff_highrc_n40C_1v89  overlap 5.399 %              band_overlap              met               dco-ff_highrc_n40C_1v89
DCO, bias  ff_highrc_n40C_1v71  f_low 0.4771 GHz             range_low                 met               dco-ff_highrc_n40C_1v71
DCO, bias  ff_highrc_n40C_1v71  f_high 1.2433 GHz            range_high                met               dco-ff_highrc_n40C_1v71
DCO, bias  ff_highrc_n40C_1v71  overlap 5.531 %              band_overlap              met               dco-ff_highrc_n40C_1v71
injection  ss_n40C_1v71         lock range 1.395 %           crossing_lock_range       met               pulse-ss_n40C_1v71
pulsegen   ss_n40C_1v71         replica -72.8 ps             crossing_replica          met               pulse-ss_n40C_1v71
injection  ff_125C_1v71         lock range 1.323 %           crossing_lock_range       met               pulse-ff_125C_1v71
pulsegen   ff_125C_1v71         replica +6.9 ps              crossing_replica          met               pulse-ff_125C_1v71
injection  ss_lowrc_125C_1v71   none, bench stopped          crossing_lock_range       **not measured**  pulse-ss_lowrc_125C_1v71
pulsegen   ss_lowrc_125C_1v71   none, paths run stopped      crossing_replica          **not measured**  pulse-ss_lowrc_125C_1v71
injection  ff_highrc_n40C_1v89  lock range 1.525 %           crossing_lock_range       met               pulse-ff_highrc_n40C_1v89
pulsegen   ff_highrc_n40C_1v89  replica +9.6 ps              crossing_replica          met               pulse-ff_highrc_n40C_1v89
dcdl       ss_n40C_1v71         fine step 3.84 ps            crossing_dcdl_fine_step   met               blocks-ss_n40C_1v71
dcdl       ss_n40C_1v71         fine range 1.506 steps       crossing_dcdl_fine_range  met               blocks-ss_n40C_1v71
divider    ss_n40C_1v71         0 of 24 periods off          crossing_divider          met               blocks-ss_n40C_1v71
dcdl       ff_125C_1v71         fine step 3.53 ps            crossing_dcdl_fine_step   met               blocks-ff_125C_1v71
dcdl       ff_125C_1v71         fine range 1.317 steps       crossing_dcdl_fine_range  met               blocks-ff_125C_1v71
divider    ff_125C_1v71         0 of 24 periods off          crossing_divider          met               blocks-ff_125C_1v71
dcdl       ss_lowrc_125C_1v71   fine step 4.65 ps            crossing_dcdl_fine_step   met               blocks-ss_lowrc_125C_1v71
dcdl       ss_lowrc_125C_1v71   fine range 1.295 steps       crossing_dcdl_fine_range  met               blocks-ss_lowrc_125C_1v71
divider    ss_lowrc_125C_1v71   0 of 24 periods off          crossing_divider          met               blocks-ss_lowrc_125C_1v71
dcdl       ff_highrc_n40C_1v89  fine step 2.61 ps            crossing_dcdl_fine_step   met               blocks-ff_highrc_n40C_1v89
dcdl       ff_highrc_n40C_1v89  fine range 1.492 steps       crossing_dcdl_fine_range  met               blocks-ff_highrc_n40C_1v89
divider    ff_highrc_n40C_1v89  0 of 24 periods off          crossing_divider          met               blocks-ff_highrc_n40C_1v89
whole set  ss_n40C_1v71         6.939 mW, locked at 1.2 GHz  power                     met               power-ss_n40C_1v71
whole set  ff_125C_1v71         6.097 mW, locked at 1.2 GHz  power                     met               power-ff_125C_1v71
=========  ===================  ===========================  ========================  ================  ==========================

Figures without a row, from the same runs: the injection pulse at N = 12 is
322.9 ps wide at ss_n40C_1v71, 222.3 ps at ff_125C_1v71 and 231.2 ps at
ff_highrc_n40C_1v89, against about 210 ps planned. The delay line's coarse
step is 158.75, 161.31, 220.65 and 103.78 ps at ss_n40C_1v71, ff_125C_1v71,
ss_lowrc_125C_1v71 and ff_highrc_n40C_1v89. The detector turns when fb
leads refd by 19.2, 10.2, 13.2 and 13.1 ps at the same four crossings. The
power bench held the ring at band 2, fine 129 (ss_n40C_1v71) and band 3,
fine 144 (ff_125C_1v71), with an output period of 833.5 and 833.4 ps.

Failures
--------

At ss_lowrc_125C_1v89 the DCO's lowest frequency is 0.8176 GHz (band 15 at
fine 0), so the bands do not reach the specification's 0.8 GHz. At 1.71 V
the same crossing gives 0.7896 GHz, 1.3 % inside. Low resistors and
capacitors together lift the band ladder by about 30 % against the slow
corner with high passives (0.6084 GHz at ss_125C_1v71 and 125 C), and the
higher supply adds 3.5 %. The top of the range has room to give, because
the least f_high over the crossings is 1.2433 GHz (ff_highrc_n40C_1v71).
Extraction slows the ring, so this crossing must be judged again on the
extracted DCO.

At ss_lowrc_125C_1v71 the injection and replica paths run found its
operating point only by gmin stepping and then stopped at its first time
point ("Timestep too small; initial timepoint"), so the pulse bench gave no
figures there. The same deck stops in the same way with gear integration
and with a 1 ps step, and runs to its end with the detector left out, which
points to the detector's operating point (input mux on repinj, refd low).
The detector's own offset run, with the mux on fb, passed at that crossing
(blocks-ss_lowrc_125C_1v71). The phase response ahead of the paths run had
passed, and its comment line predicts a lock range of +1.460 / -1.102 % at
N = 12, which signoff did not judge.

Not run
-------

The following were not run at the crossings: the DCO at ss_n40C_1v71,
which CI covers (0.5682 and 1.4164 GHz with 5.31 % overlap in the design
notes' run); the injection bench's held runs, and N = 8 and 10 with their
pulse widths; the pulse and blocks benches at ss_n40C_1v89,
ss_lowrc_125C_1v89 and ff_highrc_n40C_1v71; the power bench at the
crossings of passives against transistors; and the supply, timing, model
and loop benches, which are not the shortest for any block.

CPU
---

The benches log their CPU time except the power bench, whose wall time with
one process at a time bounds it. All runs together took at most 88 CPU
minutes, including a DCO run stopped early (about 4.5 minutes) and three
diagnostic runs of the paths deck (1.6 minutes).

===================  =======  =============  ==========  ===============
corner               dco (s)  pulse (s)      blocks (s)  power (wall, s)
===================  =======  =============  ==========  ===============
ss_n40C_1v71         CI       257            153         532
ss_n40C_1v89         368
ff_125C_1v71         430      238            165         519
ss_lowrc_125C_1v71   385      182 (stopped)  176
ss_lowrc_125C_1v89   345
ff_highrc_n40C_1v89  276      333            209
ff_highrc_n40C_1v71  292
===================  =======  =============  ==========  ===============

The dco bench costs 3.2 to 5.6 CPU seconds a reference cycle, the pulse
bench 2.2 to 9.6 (settling and pulse runs) and the divider run 1.8 to 2.6.
