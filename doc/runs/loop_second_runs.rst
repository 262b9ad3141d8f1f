Loop bench in the two-run form, runs with the settled-codes stop
===============================================================

Schematic of every block, N = 10, at three corners in optimal-edge mode and
at the typical corner in fallback mode. Against the first runs (Loop bench in
the two-run form, first runs at three corners) three things changed. The
settling run stops once both loops are in their fractional gear with steady
codes for a gating window, at most 64 cycles. The behavioural ring's edge is
fitted to the output buffer's timing in an edge run. The frequency step is
0.2 % over 24 all-transistor cycles instead of 0.008 % over 12.

The machine ran about ten processes on eight cores, the bench's runs sharing
four of them. Only ``build/loop/ss2`` ran to its end under ``signoff sim``.
The typical and fast corners' benches stopped when ngspice reported the
settling run's halt as "too many iterations without convergence", which the
runner now accepts directly after the breakpoint. Their initial-condition and
all-transistor runs were then made with the bench's own code from those
settling runs (folders ``build/loop/tt2c`` and ``build/loop/ff2c``). The
fallback bench ``build/loop/fb1`` was stopped after its settling run, which
it ended near its first 60-minute time-out, and continued the same way
(``build/loop/fb1c``). While tt2, ss2 and ff2 ran, the controller's RTL gained
17 registers of its divider-count and acquisition logic, which those runs'
state dump did not hold, so they were not restored. Every tracking register
was.

Settling runs
-------------

================  =========  ==============  ================  ============
run               cycles     first error     gears at the end  CPU a cycle
                  to settle  (ps)            (FTL, DLL)        (s)
================  =========  ==============  ================  ============
tt2               41         228.9           2, 3              not printed
ss2               33         230.5           2, 3              16.8
ff2               41         220.3           2, 3              not printed
fb1 (fallback)    44         209.1           2, 3              22.9
================  =========  ==============  ================  ============

Edge runs: fb of the bridge's ramps came 25.2 ps (tt2), 18.2 ps (ss2),
29.8 ps (ff2) and 23.1 ps (fb1) after fb of the transistor ring's own
waveforms, each with a spread under 0.6 ps over 25 edges.

Held runs (all transistors, 17 cycles)
--------------------------------------

=================  ===========  ==========  =================  ============  ===========
run                lock error   spur        first held cycle   drift, last   CPU a cycle
                   (worst, ps)  (dBc)       (ps)               3 periods (%) (s)
=================  ===========  ==========  =================  ============  ===========
tt2c               13.69        -59.06      13.7               0.003         37.2
ss2                12.95        -45.35      12.9               0.010         29.1
ff2c               15.49        -42.32      15.5               0.012         about 45
fb1c (fallback)    9.62         -45.07      9.6                0.004         30.2
=================  ===========  ==========  =================  ============  ===========

In fallback mode the lock error is taken against the edge two output periods
after the optimal edge, which that mode tracks, and binds no row.

Spur shares in dBc at f_ref, and the skipping spur at f_ref/4, both modes
from the same measurement of clk_out's rising edges:

=================  ======  ==========  =================  ======  ===============
run                delta   FTL dither  biased-decision    rest    skipping spur
                                       sawtooth                   at f_ref/4
=================  ======  ==========  =================  ======  ===============
tt2c               -73.7   -79.1       -70.8              -60.6   -54.3
ss2                -49.1   -55.4       -44.3              -53.9   -47.9
ff2c               -47.9   -55.2       -42.6              -59.8   -38.6
fb1c (fallback)    -48.8   -78.1       -45.0              -66.2   -43.4
=================  ======  ==========  =================  ======  ===============

Step runs against the model
---------------------------

=================  ========================  =========================
run                100 ps phase step (%)     0.2 % frequency step (%)
=================  ========================  =========================
tt2c               4.9 (response 95.3 ps)    10.9 (response 51.7 ps)
ss2                12.3 (response 94.3 ps)   22.0 (response 56.9 ps)
ff2c               16.9 (response 85.0 ps)   28.2 (response 59.0 ps)
=================  ========================  =========================

The 0.2 % step moves refd against the optimal edge by 50 to 57 ps, well
above the few ps that refd moved after the hand-off. In both runs the model
follows the sawtooth that the skipped pulse makes, but at ss and ff it stays
10 to 20 ps short of the run from the first cycle after the step. The model
is aligned with the run on the one cycle before the step that holds an
optimal edge, cycle 0, which is the held run's first cycle and still carries
the hand-off (12.9 ps at ss, 15.5 ps at ff, against about 0 a cycle later).
A step placed after a few settled cycles would align on those instead.

CPU
---

The whole ss2 bench took 45.3 CPU minutes and 81 minutes of wall time under
``signoff sim`` on the shared machine: block runs 487 s, edge run 12 s,
settling run 554 s, initial-condition run 116 s, held run 494 s, phase step
359 s, frequency step 695 s. At tt the all-transistor runs took 37.2 (held),
31.8 (phase step) and 36.8 (frequency step) CPU seconds a cycle, at ff about
45 (held), 55 (phase step) and 41.2 (frequency step), read from the ngspice
processes because the continued runs at ff ended outside the bench (the
frequency step run 990 s). With a settling run at its 64-cycle cap the fast
corner's bench would come near 80 CPU minutes and 60 minutes of wall time
with three free cores, so its 100-minute time-out leaves little margin on a
crowded machine. The fallback bench's runs took
1008 s (settling run), 118 s (initial-condition run) and 513 s (held run);
with block runs of about 500 s, as at ss, it needs near 36 CPU minutes, and
its stanza allows 80 minutes of wall time.
