Design review
=============

The plan was read by reviewers who had no part in it and who had only the
specification and the plan. They worked concrete cases by hand and reported
only faults they could show. A second reading later added five cases (S1 to
S5). A review of the revised plan added R12 to R16, and the review of the
first closed loop added L1 to L11. The drawn DCO, the logic's flow and the
closing benches found C1 to C9. Every finding below changed the plan or
the design. The last column says which test or run covers the case today,
or plainly that nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - At N = 10 with 0.5 % frequency error, the edge before a skipped pulse
       has run N - 1 periods like any other, so an FTL fed from that cycle
       balances what the DLL already nulled and leaves a 50 ps sawtooth
       (about -26 dBc).
     - The FTL takes the decision of the cycle after the skipped pulse in
       optimal-edge mode, and of the skipped cycle in fallback mode. The DLL
       ignores that decision and the next one.
     - Logic bench (cocotb around the model): preloaded starts at +-0.3 % in
       both modes lock, and the fallback pair ends within 0.1 %. Logic fault
       logic_ftl_wrong_cycle (the FTL reading the skipped cycle) fails that
       bench. Spur in the loop bench at every corner.
   * - R2
     - fatal
     - With one delay cell ahead of the pulse generator, the replica edge
       arrives before the DCDL's own insertion delay, so the search stops at
       code 0 with cal_fail at every N.
     - Tap 16 of the DCDL leaves the block as refi and feeds both pulse
       generators, so both the optimal and the fallback edge lie inside the
       coarse range.
     - Logic bench: cold starts at N = 8, 10 and 12 in both modes at each
       corner's tables. The loop bench logs the converged coarse code from
       its block runs (N = 8, 10, 12): 4, 6, 7 at tt, 7, 8, 9 at ss, 1, 4, 5
       at ff. At N = 8 the typical and fast corners sit under one 0.8 GHz
       period above code 0, so the margin is still open (signoff/pending,
       review-R2-margin).
   * - R3
     - fatal
     - Acquisition could leave 1.6 % error at N = 12, beyond the injection
       lock range; a skipped pulse then moves the ring past T_out/4 and it
       locks on its falling edge, which nothing flags.
     - Fine bits 3 and 2 are counted over 512 cycles (0.4 % residual), and the
       model's injection term wraps at +-T_out/4.
     - Injection bench: held runs at N = 12 with one pulse in four skipped
       judge slips and flips at each sign at every corner. The model's
       injection term wraps at +-T_out/4. Logic bench cold starts with the
       true frequency between count boundaries (S4).
   * - R4
     - fatal
     - A DLL on fine codes alone rails while the FTL removes a 1 % error at
       N = 12 (100 to 200 ps of edge movement against 116 ps of fine range),
       and again with temperature drift after lock.
     - The DLL carries between fine and coarse codes, using the fine stage's
       overlap as hysteresis, in cycles that do not feed the FTL. Loss of lock
       only at the coarse ends.
     - Logic bench at fast-corner tables: +-0.4 % and +1 % at N = 12 lock
       with carries. -1 % at N = 12 flips the ring in the model and is a
       listed miss (beyond the ring's injection range in the fast corner's
       tables). Drift of +190 ps after lock holds; -190 ps at N = 8 runs to
       code 0 and is a listed miss (the R2 margin).
   * - R5
     - serious
     - Whole 10 ps DLL steps with 2 to 3 ps rms at the detector limit-cycle
       and bias the FTL by up to 10 ps (-40 dBc on its own).
     - The DLL tracks with 4 fractional bits and uses whole steps only while
       pulling in.
     - Model bench: bandwidth and phase margin of the coupled FTL and DLL at
       every corner, worst N. Spur in the loop bench at every corner.
   * - R6
     - serious
     - The detector samples a level, and a 250 ps repinj pulse is read as
       "late" every cycle by a DLL that starts after it, which then runs to
       the rail.
     - repinj is stretched to the reference's falling edge; calibration
       starts at code 0; the search first steps away from the injected edge.
     - Logic bench: calibration from DCDL codes 0, 16 and 31 (calibration
       reloads code 0) and a search started +-15 ps from the injected edge,
       with a level-sampling detector in the plant.
   * - R7
     - serious
     - Stopping calibration at the first flip leaves up to one 10 ps step,
       and replica and detector mismatch add about 2.8 ps sigma, so the worst
       of eight samples passes 15 ps. A bench without the ring never sees the
       slow ring crossing against repinj's fast edge.
     - Fine step of 5 ps or less at the slow corner, 16 cycles of dither with
       the midpoint kept, and a timing bench that holds the ring and the
       output buffer.
     - Not covered yet: the timing bench with mismatch samples is not built
       (signoff/pending).
   * - R8
     - serious
     - 1.35 GHz with wire loads at 125 C, times an extracted ratio well below
       one, lands under 1.2 GHz; a constant-gm bias with a high-resistance
       poly resistor also makes the ring 20 % slower when cold.
     - The schematic reaches 1.6 GHz in band 0 at the slow corner at both
       temperature ends; the bias resistor's temperature coefficient is
       chosen for range; the layout starts by extracting the ring core.
     - ``dco`` bench at every corner at -40 and 125 C on the schematic.
   * - R9
     - serious
     - At 2 to 4 CPU seconds a reference cycle, a whole-loop run of 300 to
       700 cycles takes 10 to 47 minutes, and CI on 2 cores approaches its
       limit.
     - The typical-corner loop run logs CPU time per reference cycle; a
       corner that would pass 25 minutes moves to the two-run form.
     - Every bench logs its CPU a reference cycle. The loop bench uses the
       two-run form at every corner, bounded by cycle counts.
   * - R10
     - minor
     - The lock-time budget was short by about 5 us.
     - Recomputed at 26 us with G = 4, a 32-update lock window and a
       gear-shifted FTL.
     - Model bench lock_time_us at N = 12 at every corner (cocotb cold start
       of the RTL against the model).
   * - R11
     - minor
     - A model with one injection term cannot tell the two modes apart.
     - The model adds the injection's shift of the first edge after the
       pulse, fitted in the same run as beta.
     - The model carries delta(e) from the injection runs; the model bench
       prints the fallback figures. The fallback loop run is not built yet.
   * - S1
     - serious
     - The divider's phase to the reference moves by hundreds of ps with
       temperature. When its edge drifts across the sampling edge, one window
       counts one too many, and an exact count check raises loss of lock
       without any slipped cycle.
     - Tracking windows are contiguous and accept an error of one. Errors of
       one must alternate in sign, so an error of two, or an error of one with
       the sign of the last one, is a slip and raises loss of lock (C4). Lock
       needs eight clean windows in a row.
     - Icarus tracking bench with the divider edge placed on the sampling
       edge.
   * - S2
     - serious
     - Optimal Edge Search stepped a fixed T_out/2 in coarse codes, which
       the logic cannot know across corners (100 to 260 ps a step), and could
       start on fb's falling edge.
     - The search steps two coarse taps earlier than the calibrated code,
       continues until early reads 1 and then until it reads 0. The fallback
       search mirrors it.
     - Logic bench: the chosen edge at every corner's tables, N and mode.
   * - S3
     - serious
     - A supply bench that injects every cycle reads about 1.57 times less
       ring jitter than the product, which skips one pulse in four.
     - The supply bench gates en_short one cycle in four with codes held,
       and measures against an ideal clock over whole ripple periods.
     - Supply bench: en_short low one cycle in four with codes held at lock,
       edges against an ideal clock over one whole ripple period.
   * - S4
     - serious
     - A count error early in the binary search survives it, so acquisition
       can end 0.75 % fast at N = 12 and a skipped pulse then flips the ring.
     - Fine is held near 40 % of its range during the band search, and a
       final 512-cycle count corrects the fine code by its error.
     - Logic bench: eight cold starts with the true frequency between count
       boundaries over starting phases.
   * - S5
     - serious
     - In the two-run form the spur would come from the behavioural
       oscillator, which need not show the shorting switch's feedthrough.
     - In that form the spur is taken only from the all-transistor run,
       started from the settling run's final codes and at least 12 settled
       cycles long, a whole number of gating periods.
     - Loop bench: spur_dbc only from the all-transistor run (17 cycles,
       whole gating periods) continued from the settling run.
   * - R12
     - fatal
     - The ring locks where the pulse's correction is zero, while a
       stretched replica marks only the pulse's leading edge, so calibration
       on the replica alone left refd 71 ps off the ring's edge at N = 12
       and more at the slow corner.
     - The replica only picks out the injected edge. Calibration then
       switches the detector to fb, pulls refd onto the nearest rising edge
       of fb and keeps the midpoint of 16 dithered cycles.
     - Logic bench: the held code within 2 ps of the injected fb edge in
       every cold start, and the injected edge found with the replica 0.9
       T_out/4 early or late. The timing bench with mismatch is not built
       yet.
   * - R13
     - fatal
     - A preloaded all-transistor run restarts the loop (priming, reset
       gears) and the DCO's source gate and band plates drift 0.5 % over 300
       ns, so a short run ends before it shows tracking.
     - The co-simulation wrapper restores the logic's whole state by
       hierarchical assignment, and every DCO node starts from a settled run
       at the final codes with injection on. The run fails on frequency
       drift.
     - Loop bench log at every corner: restored state, drift check, divider
       count, correction sign.
   * - R14
     - serious
     - A 0.2 % frequency step needs about 270 cycles, far past a short run.
     - The in-CI frequency step is sized to settle within the run. The 0.2 %
       step is the make target loop-step.
     - loop.frequency_step_error_pct and loop.phase_step_error_pct; make
       loop-step not run yet.
   * - R15
     - serious
     - The lock range was called twice the residual, but 0.8 % flips the
       ring after a skipped pulse.
     - The lock range is a budget of 0.25 % residual, 0.05 % ripple, 0.1 %
       drift and 0.1 % margin, and the injection bench judges flips as well
       as slips.
     - Injection bench, lock_range_pct at every corner.
   * - R16
     - serious
     - A replica ring stage would carry a fixed load while the ring's
       changes with band, and its offset was missing from the timing budget.
     - No replica stage. The replica takes no share of the timing budget.
     - As R12.
   * - L1
     - fatal
     - The stage-0 short stalls the ring, so it can delay it but hardly
       advance it. The ring slipped at -0.375 % with one pulse in four
       skipped.
     - The pulse now pulls out120 down and out300 up, the inputs of stage 0,
       so stage 0 turns with its own drive and the ring restarts from the
       pulse's leading edge. Most advance and delay are about 300 ps a
       pulse.
     - Injection bench: 1.373 % at tt, 1.002 % at ss, 1.616 % at ff
       (schematic, smaller side at N = 12).
   * - L2
     - serious
     - Spur -34.0 dBc at N = 10, typical corner, with its sources not
       separated.
     - The loop bench prints the shares of delta, dither and sawtooth from
       per-edge timing, the f_ref/G spur and an FFT sideband.
     - loop.spur_dbc at every corner.
   * - L3
     - fatal
     - The slow corner's operating point failed, the fast corner passed its
       time limit, and the typical run cost 49 CPU minutes.
     - Two-run form at every corner with initial conditions on every DCO
       node.
     - loop.lock_error_ps at every corner: met at tt and ss; at ff the
       settling run is still too short (signoff/pending).
   * - L4
     - serious
     - Band 0 reaches 1.44 GHz at the slow corner, so extraction at 0.8 of
       the schematic leaves 1.15 GHz.
     - The layout work measured the extracted ring and re-centred the bands
       (C1).
     - ``dco`` bench on the extracted DCO in signoff/dco.toml and
       signoff/agoria.toml, every corner at -40 and 125 C.
   * - L5
     - serious
     - The dco bench measured 2.5 ns after start while the ring drifts 0.5 %
       over 300 ns.
     - Each band is measured after the bias has settled, with a check that
       the frequency is steady over the window.
     - dco bench at every corner and both temperatures.
   * - L6
     - serious
     - The converged coarse code at the typical corner left less than one
       0.8 GHz period below it.
     - The coarse code is logged at every corner and N.
     - Loop bench log and logic bench; the margin is still open at N = 8
       (signoff/pending, review-R2-margin).
   * - L7
     - minor
     - Measurement steps in the bench scripts had no tests, and datasheet
       figures came from decks that were not kept.
     - The steps moved into model/measure.py with tests, and the datasheet
       names a kept run for each figure.
     - Unit tests (tests/test_measure.py).
   * - L8
     - serious
     - The detector reads +21 to +28 ps of offset between refd and its
       selected input, which calibration on fb leaves in refd.
     - Not fixed yet. Two attempts on the latch's clock path moved the block
       run's offset but not the offset in place (C7).
     - Timing bench (bench/timing.py), outside CI for its cost; pending row
       detector-offset.
   * - L9
     - serious
     - A whole-loop run was failed on an operating-point message that gmin
       stepping recovered from.
     - Initial conditions on every DCO node, and runs fail only on what
       voids them.
     - Loop bench at the slow corner.
   * - L10
     - serious
     - The output buffer tapped the stage that the pulse shorted, so the
       pulse moved the very edge that clk_out shows.
     - The pulse no longer touches stage 0, whose outputs clk_out and fb
       tap. Stage 0 moves 0.2 to 1.1 ps on the first edge after a pulse near
       lock, against 14 to 34 ps at stage 2.
     - Loop bench: per-edge shares and the FFT sideband beside the edge-time
       spur.
   * - L11
     - fatal
     - A wall-clock limit on the loop run failed CI on a loaded machine.
     - Limits by cycle count, and signoff's own minutes as the only
       time-out.
     - Clean-clone CI with every bench side by side.
   * - C1
     - serious
     - The drawn DCO puts 60 to 70 fF of wiring on each ring node against the
       schematic's 8 fF estimate, so band 0 at the slow corner ran at 0.69 of
       the bare schematic and the top band reached about 1.03 GHz.
     - Ring current up from 3600 to 4500 units, fixed node capacitors and
       wire loads removed, band ladder 183 fF x 1.052^b. The extracted top
       band then reaches 1.329 GHz or more.
     - ``dco`` bench on the extracted DCO, every corner at -40 and 125 C.
   * - C2
     - serious
     - Wide source fingers drawn for the ring's current source matched LVS
       but not the bias diode's single 0.42 um unit, and the top band at
       tt, -40 C fell to 0.92 GHz.
     - Source and fine DAC drawn as arrays of the diode's unit, folded into
       one instance with a multiplier for simulation.
     - LVS and the ``dco`` bench on the extracted DCO.
   * - C3
     - fatal
     - The logic's count path ran 24 ns at the slow Liberty corner against
       the 10 ns reference period, 10.2 ns of negative slack after routing.
     - The Gray decode, the window's count and end, the step results and the
       delay line's range flags are registered, and acquisition windows are
       spaced by eight cycles.
     - ``flow`` bench (stock flow, slow and fast corners, 5 % derate).
   * - C4
     - serious
     - With the ring slipping one output period every 8 or 16 cycles, the
       detector's decisions balanced and the counts stayed within one, so
       lock was declared and held through 1680 flips.
     - A slip rule on the counts (S1) and eight clean windows for lock.
     - Logic bench, three false-lock cases that fail on the old lock rule.
   * - C5
     - serious
     - The settling run's fixed 30 cycles ended at the fast corner with the
       frequency loop still in whole-LSB steps, and the held run drifted.
     - The settling run goes on until both loops are in their fine gear with
       the DCO code steady for one gating window, capped at 64 cycles.
     - ``loop`` bench at every corner.
   * - C6
     - serious
     - At slow devices with low passives, 125 C and 1.89 V, the lowest band
       runs at 0.817 GHz against 0.8 GHz.
     - Not fixed yet: a wider band ladder (near 1.058^b) is proposed.
     - make crossings (doc/runs/crossings.rst); pending row
       crossing-dco-range-low.
   * - C7
     - serious
     - The detector's offset in place follows the edges of refd and fb at its
       inputs (127 and 80 ps rise at tt), which the block run with kit
       buffers on both inputs does not show. Calibration leaves 3.5 ps at tt
       and about 14 ps at ss in refd.
     - Not fixed yet: equal buffers on refd and fb at the detector are the
       next attempt.
     - Timing bench, one sample at tt and ss (outside CI).
   * - C8
     - serious
     - Both sign-off configurations ran their benches side by side with 15
       to 30 ngspice processes on eight cores. Sixteen copies of one run
       cost 1.81 times a lone run's CPU each and finished later than two
       batches of eight, and the CI run passed its two-hour limit.
     - Every bench's ngspice runs share one slot a core across both
       configurations, the drawn DCO's own bench simulates band 0 alone,
       and detailed routing runs on every core.
     - Clean-clone CI, its wall time and each bench's logged CPU.
   * - C9
     - serious
     - The supply bench's lock runs place refi 115 ps late, because the kit
       buffer's delay is added to a delay measured from the buffered
       reference, so each ripple run starts about 100 ps from lock and the
       typical corner's figure (77.47 ps) is set by that start. A copy with
       refi corrected read 85.27 ps at N = 12.
     - Not fixed yet: refi in the lock runs from the delay line's own
       timing, and ripple runs started from a settled lock.
     - Pending row agoria:spec:supply_jitter.
