Long loop runs at the typical corner
====================================

Two long forms of the loop bench are kept beside the two-run form. ``make
loop-full`` runs the whole loop on transistors for 100 reference cycles from
reset and the preset codes. ``make loop-step`` continues the settling run with
a 0.2 % reference frequency step over 280 all-transistor cycles. Both are
schematic runs of every block at N = 10 in optimal-edge mode, with one
ngspice process each, on a shared machine that ran about ten processes on
eight cores.

Whole loop from preset codes (make loop-full)
---------------------------------------------

Run ``build/loop-full-tt_025C_1v80`` (tt_025C_1v80, schematic). The block runs
chose band 7, fine 150 and the delay line at coarse 7, fine 37 for a start
200 ps late. The logic wrote its registers and primed the pull-downs, and
tracking began in cycle 29.

The simulation ran its 100 cycles, but the bench stopped in its analysis:
two time points 6.42050000e-07 s apart by less than the nine digits that
wrdata printed read as equal, and the waveform reader refused the table. The
loop bench now prints time to twelve digits. The figures below come from the
bench's own analysis of the same data with those two rows left out.

=========================================  ==================================
figure                                     value
=========================================  ==================================
lock error, last 16 cycles (worst)         57.2 ps
refd against the optimal edge, last cycle  1 ps
reference spur, last 16 cycles             -40.86 dBc
spur at f_ref/4                            -39.04 dBc
final codes                                DCO fine 150, delay line 6, 17
gears at the end                           frequency loop 0, delay loop 1
CPU of the whole-loop run                  about 53 minutes (32 s a cycle)
=========================================  ==================================

The delay loop's first decisions turned once, so it dropped to whole-LSB
steps of 3.3 ps after two cycles and walked refd from 202 ps to 1 ps at about
4 ps a cycle. It reached the optimal edge only in the last cycles, so the
frequency loop never left its first gear and the lock figures over the last
16 cycles still hold the walk. The settling run of the two-run form avoids
this start by holding the detector's latch at early = 1, as the preset places
refd. The whole-loop run from reset has no such start, and it would need
some 30 cycles more to show a held lock. Spur shares over the same cycles: delta
-44.6 dBc, frequency-loop dither -79.9 dBc, biased-decision sawtooth
-40.6 dBc. The CPU time was read from the ngspice process, because the
bench stopped before it printed it.

Reference frequency step over 280 cycles (make loop-step)
---------------------------------------------------------

Not run. At 29 to 32 CPU seconds a cycle its step run alone costs about 135
to 150 CPU minutes, more than the loop bench's 100-minute time-out, and it
could not have ended by the time available on this machine. The run is also
too short for its purpose: in its fractional gear the frequency loop moves the
DCO by 1/16 LSB a gating period, so 280 cycles move it by at most 4.4 LSB,
0.18 % at the typical corner, less than the 0.2 % step. Showing the frequency
loop take the step back needs about 330 cycles and a time-out of its own. The
two-run bench now runs the same 0.2 % step for 24 cycles and compares the
injection and delay-loop response with the model.
