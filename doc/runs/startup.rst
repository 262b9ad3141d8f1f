Start-up at the slow, cold corner
=================================

While settle is high the DCO's source gate follows vbp through its bypass, and when settle falls
the gate is left behind its slow filter, so whatever distance the gate still has to go when settle
falls is carried into every count of acquisition. ``make startup`` runs the loop from enable
through the start-up and the band search at ss, 1.71 V and -40 C (corner ss_n40C_1v71 of
bench/startup.toml, high passives), where the bias and the gate settle slowest, and judges three
things: the ring's change over the last 100 ns before settle falls (at most 0.05 %), its step from
that window to the window 130 ns after the fall, where the first count starts (at most 0.1 %),
and the band that the search ends on, which must be one whose fine range holds N f_ref in the DCO
bench's band table at the same corner. The run is bounded at 560 reference cycles and stops five
cycles after the search has loaded its band.

What was run
------------

The bias, the DCO, the output buffer with its replica (for vbn's load), the divider and the
detector (as fb's load) were on transistors, with the top level's wire loads on their nets. The
logic ran in Icarus through d_cosim (bench/startup_cosim.sv around agoria_ctrl), with one register
write after reset that sets enable and start together, N = 12. Every line from the logic reaches
its block through a kit buffer. The pulse generators and the delay line were left out, because
injection is off throughout, so inj, inj_pd and the replica's pulse rest low through 1 kohm; the
replica's pulses on the DCO's inj_rep, which the real top level makes every cycle, are missing.
The analog side starts from its operating point with enable low, with a kick on out000 and out180.
Time steps were at most 16 ps (50 a period at 1.2 GHz).

View
----

The DCO was the extracted layout of the tuned control port (wip-layout 86f62dc, merged as
c34a851; build/layout/dco_extracted.spice, sha256 6cff24578ba9). In the run's cells netlist the
DCO is headed "dco, extracted by the project", and its body equals that file. The other blocks
were schematics with wire loads, the bias being this branch's (its diode still on the l = 1
unit, not the DCO's new l = 4 unit). The band table came from the DCO branch's range bench
(wip-dcobench, bench/dco.py as of 583d56f, which drives settle), run on the same netlists at
the same corner through a configuration outside the repository (build/startup-dco, 146 CPU s).
Its bands holding 1.2 GHz are 2 (1.1900 to 1.3220 GHz) and 3 (1.1261 to 1.2516 GHz); at the
search's fine code 100, band 3 gives the count nearest 64 (62.7 against 66.2), so a settled
search ends on band 3 and needs fine code about 150.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Start-up
     - Before the fall
     - Across the fall
     - Band counts (of 64)
     - Band search
     - CPU
   * - build/startup-n12, the RTL as committed
     - 2 us (1.920 us from enable to the fall)
     - 0.422 GHz, +49.9 % in 100 ns; gate 21 mV above vbp and still falling
     - +15.4 %
     - 26, 33, 38, 40 at bands 8, 4, 2, 1
     - range failure (every band slow)
     - 2414 s, 338232 time points to 5.013 us
   * - build/startup-whatif5us, start-up set to 5 us by hand
     - 5 us
     - 0.8816 GHz, +0.024 % in 100 ns; gate moved -0.12 mV in the last 200 ns
     - +0.032 %
     - 47, 59, 66, 63 at bands 8, 4, 2, 3
     - band 3, which holds 1.2 GHz (passes)
     - 4283 s, 567995 time points to 8.013 us

With the committed 2 us start-up the run fails. vbp stays near the supply for about 0.6 us after
enable, while the bias's sink gate rises behind its filter, and then slews the gate down. It reached
0.876 V at 2 us and 0.856 V at 5 us. Through the bypass the gate trailed vbp by up to 42 mV while
it slewed, so when settle fell the gate was far from its final value, and behind the filter it
stayed 57 to 59 mV above vbp from 2.5 to 5 us, falling about 2 mV a microsecond. The ring ran at
0.44 GHz at 2 us and 0.77 GHz at 5 us on band 1, where the table gives 1.31 GHz at fine 100. Every
band count came out low, and the search stopped with a range failure.

With the start-up set to 5 us every figure passed. settle fell 4.920 us after enable. vbp was
within 0.2 mV of its final 0.8556 V from 4 us on, and the gate moved 0.12 mV over the last 200 ns
before the fall and then held 0.1 mV above vbp behind the filter up to the run's end at 8 us. vbp
itself dipped 2.9 mV at the fall, where the bypass's charge lands on its side, and recovered
through the bias without moving the gate. The ring changed 0.024 % over the last 100 ns before
the fall and 0.032 % across it. The counts agree with the band table to within its straight-line
interpolation at fine 100 (47.2, 59.3, 66.2 and 62.7 expected), and the search ended on band 3,
the band that a settled search picks.

So at this corner, with this branch's bias, the start-up must be about 5 us, not the 2 us now in
the RTL (STARTUP_CYCLES = 200). The 9-bit timer reaches 5.12 us. The model's cold start at N = 12
with a 5 us start-up locked in 36.20 to 37.89 us at the three corners' plant tables (see the
design notes), inside the 40 us of the specification. The bias of the bias branch, which settles to
0.1 % only 13 to 19 us after enable by its own report, was not in these runs and would need a
longer start-up than the timer and the lock-time budget allow.

The run with 5 us was made from a copy of the repository's bench, model, RTL and SPICE with
STARTUP_CYCLES set to 500 and the run's cap to 860 cycles (build/whatif5us, not committed). Both
runs went side by side, one ngspice process each, under the machine's shared slots.

Committed bias and 3 us start-up
--------------------------------

The run was made again on commit d815182 (the committed bias, the extracted DCO and STARTUP_CYCLES =
300), by ``make startup`` at ss_n40C_1v71 with its own band table from the same corner. settle fell
2.920 us after enable. Over the last 100 ns before the fall the ring (0.948 GHz) moved 0.0014 %
against the bench's 0.05 %, the gate sat 0.45 mV from vbp and moved -0.06 mV over the last 200 ns,
and the ring stepped 0.0104 % across the fall against 0.1 %. The band counts were 50, 64, 71 and 67
of 64 at bands 8, 4, 2 and 3, and the search ended on band 4, the only band whose range holds
1.2 GHz in the table. The run passed. It took 69.9 CPU minutes under nice beside the CI run, and
95.8 minutes of wall time.

Flattened bias and the search that may end in an end band
---------------------------------------------------------

The run was made again on the working tree that became commits bfe474a and c14971c, that is with
the bias whose core has the lvt device beside its resistor-side device and the band search that may
end in band 0 or 15 (their SPICE and RTL as committed), by ``make startup`` (build/startup-n12, its band table from build/startup-dco, extracted
DCO sha256 6cff24578ba9). settle fell 2.920 us after enable. Over the last 100 ns before the fall
the ring (0.838 GHz) moved 0.0020 % against 0.05 %, the gate sat 0.49 mV from vbp and moved
-0.05 mV over the last 200 ns, and the ring stepped 0.0125 % across the fall against 0.1 %. The
band counts were 44, 56, 63 and 66 of 64 at bands 8, 4, 2 and 1, and the search ended on band 2,
one of the two bands (1 and 2) whose range holds 1.2 GHz in the table, at fine code 128 for the fine
search, which needs about 139. The run passed. It took 52.8 CPU minutes (437,529 time points to
6.013 us) under nice, beside a whole-loop run and the crossing runs.
