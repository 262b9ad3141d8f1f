Design review
=============

The plan was read by reviewers who had no part in it and who had only the
specification and the plan. They worked concrete cases by hand and reported
only faults they could show. A second reading later added five cases (S1 to
S5). A review of the revised plan added R12 to R16, the review of the
first closed loop added L1 to L11, and a reading of the second loop's
benches, model and logic added L12 to L25. The drawn DCO, the logic's flow
and the closing benches found C1 to C9, the runs at the corner crossings
C10, and a reading of the drawn DCO's control port found L26 to L30, which
the revised plan's review extended with R17 to R21. Every finding below
changed the plan or the design. The last column says which test or run covers the case today,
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
     - A tap of the DCDL (tap 18, see L23) leaves the block as refi and feeds
       both pulse generators, so both the optimal and the fallback edge lie
       inside the coarse range.
     - Logic bench: cold starts at N = 8, 10 and 12 in both modes at each
       corner's tables. The loop bench logs the codes in both modes from its
       block runs. At ff the line is too short for one 0.8 GHz period of
       codes on both sides (signoff/pending, review-R2-margin).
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
   * - L12
     - serious
     - The lock figure measured the hand-off. The held run started with refd
       30 to 42 ps off the transistor ring's optimal edge because the
       behavioural ring's edge-to-fb delay was not fitted, and the delay
       loop's fine gear could not take that back in 16 cycles.
     - An edge run fits the behavioural ring's fb timing to the transistor
       ring's at the corner (21.9 ps at tt), and the held run's first error
       is now 12.4 ps at tt. The divider's delay is still the default 300 ps
       and no check fails a hand-off offset above 5 ps.
     - ``loop`` bench, lock_error_ps at every corner, with the edge run's
       offset in its log. Nothing fails on the hand-off offset itself yet.
   * - L13
     - serious
     - A settling run of fixed length ended at the fast corner before the
       frequency loop had settled, and a failed settling index became None
       without an error.
     - The run ends on the logic's settled flag (both loops past two sign
       changes and the DCO code steady for one gating period), capped at 64
       cycles, and fails at the cap. The flag holds for one gating period,
       not the two that the finding asks for.
     - ``loop`` bench at every corner.
   * - L14
     - serious
     - A reference frequency step of 8e-5 moved the optimal edge less than
       the ring's own settling after the hand-off, so the comparison
       measured that settling.
     - A 0.2 % step at cycle 2 of an all-transistor run, judged over the 16
       cycles after it, with the response's size read from the optimal edge
       against the reference.
     - ``loop`` bench, frequency_step_error_pct at every corner.
   * - L15
     - serious
     - The loop bench's checks could not fail: a catch-all turned count and
       sign failures of the step runs into an unmeasured row, the sign check
       passed with no decision checked, the delay loop's direction was
       checked one way, and the runs were ordered by sleeps.
     - The sign check takes all three runs and needs a checked decision of
       each sign, the delay loop's moves are checked both ways, a count or
       sign failure fails the bench, and the runs take their processes from
       an explicit queue.
     - tests/test_loop_checks.py, with a run of each kind of failure.
   * - L16
     - fatal
     - The model folded the injection at +-T_out/4, so it flipped the ring
       where the transistors hold it, and it used N = 12's table at every N.
     - The table is read over the whole period around its one lock point, a
       flip counts only outside the measured basin, and w and delta come from
       single pulses at N = 8, 10 and 12.
     - Model unit test (-0.3 T_out returns to the rising-edge lock). Logic
       bench R4 cases: the -1 % case at ff now holds.
   * - L17
     - serious
     - The jitter estimate took the spectrum of the error just before a
       pulse, about 1.3 times high, and turned complex for beta above 1.
     - The spectrum at the output edges of the periodic recursion, with
       abs(1 - beta).
     - Model unit test against an edge-by-edge simulation of the same
       recursion.
   * - L18
     - serious
     - The detector noise left out the ring's flicker, the delay loop's phase
       margin was judged by no row, and the white rate was twice the
       diffusion rate.
     - Each detector's sigma from the residual spectrum at its input,
       iterated. phase_margin_deg is the worse of the two loops' margins.
       The delay loop then missed 60 degrees at ss (58.5), so its fine-gear
       step is now 1/8 LSB (dll_shift 3).
     - ``model`` bench, bandwidth_mhz and phase_margin_deg at every corner.
   * - L19
     - fatal
     - The estimate gave the ring's devices a flicker level that fits the bias
       chain, so a remedy in the ring would not have moved it.
     - .noise split by source. The bias chain leads the random part at every
       corner. The bias's vbp sink is filtered, but the DCO's own source gate
       is not yet low-passed against vdd: the DCO is drawn, and that change
       needs a new layout.
     - ``model`` bench log of each source's share, doc/phase_noise.png.
       Nothing covers a filtered source gate yet.
   * - L20
     - serious
     - The estimate left out the frequency loop's dither between integer fine
       codes.
     - The dither, N dT_LSB / beta_eff peak-to-peak, is added from the
       model's steady state.
     - ``model`` bench, jitter_ps.
   * - L21
     - serious
     - The injection pull-up on out300 is sourced from vdd, so each pulse
       lifts the ring supply.
     - Tried from the ring supply and split between the two. Both lost the
       pulse's advance and made the supply figure worse (110.7 and 91.0 ps at
       ss, N = 12), and the lock range fell to 0.018 %. The pull-up stays on
       vdd.
     - ``supply`` and ``injection`` benches on each candidate (design notes,
       Supply bench). Nothing in CI covers it.
   * - L22
     - serious
     - The supply bench gave no figure at the slow corner, its lock codes came
       from unsettled gating periods, and its ripple runs started about 100
       ps from the locked phase (C9).
     - The lock runs place refi from the delay line's own run and fail beyond
       3 ps of it. Each code is held until the ring has settled at lock, and
       the ripple run continues that state. The slow and fast corners still
       miss 80 ps at N = 12 (83.6 and 80.1 ps). 40 pF from vbp to vdd met it
       but slowed the DCO's settling after code steps, and the loop's settling
       run failed at ss, so it was taken out.
     - ``supply`` bench, dj_pp_ps at every corner. Pending row
       agoria:spec:supply_jitter.
   * - L23
     - serious
     - refi from tap 16 left about 200 ps of delay-line codes below the
       optimal edge at ff, N = 8, so drift toward the reference ran the delay
       loop to code 0.
     - refi from tap 18, the tap that shares the fast corner's 3.37 ns of
       line most evenly (428 ps below the optimal edge, 445 ps above the
       fallback edge at N = 8). One 0.8 GHz period on both sides needs 5.0
       ns of line, which the fast corner does not have.
     - Loop bench log of converged codes in both modes at N = 8, 10 and 12.
       Logic bench drift cases of +-190 ps at every corner's tables. Pending
       row review-R2-margin.
   * - L24
     - serious
     - The lock rule could not see slips at two a window, nothing watched the
       delay loop once locked, and a lowered gate wrapped the slot counter.
     - A running sum of count errors since lock, loss of lock after a run of
       equal delay-loop decisions (32 fine LSBs of movement), and a slot
       counter that skips at the next cycle after a lowered gate.
     - Logic bench: steady slips of each sign, a runaway edge, a gate change
       in tracking, S1 in acquisition, S4 at every corner and N. Two new
       false-lock cases beyond the lock range still declare lock while the
       ring flips (listed misses, pending row logic-false-lock-flip).
   * - L25
     - serious
     - CI took 421 CPU minutes, past what a 2-core machine can run in CI's
       two hours.
     - Every bench logs its CPU against its budget a corner. The loop,
       supply, model and flow benches are still over their budgets, and the
       CI total is still above 200 CPU minutes.
     - Each bench's log, and the clean-clone CI total (pending row
       ci-time).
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
     - refi in the lock runs placed from the delay line's own run, and ripple
       runs started from a settled lock (see L22).
     - ``supply`` bench, dj_pp_ps at every corner.
   * - C10
     - fatal
     - Slow devices with low passives: band 15 above 0.8 GHz; the search,
       barred from bands 0 and 15, stopped N = 8.
     - Flatter bias process shape; search may end in end bands.
     - crossing_* rows (``make crossings``); logic bench end-band cases.
   * - L26
     - fatal
     - The code lines of the drawn DCO ran beside the source gate (fineb0
       18.7 fF, fine1 and fine2 13.0 fF, enb 19.4 fF). One fine LSB at tt,
       band 8, pulled the gate down 2.7 mV and the ring up 1.7 % for about
       30 ns. In injection lock at N = 12 the same step moved the injected
       edge 128 to 179 ps against about 7 ps for the step itself. Every bench
       settled 80 ns or more after a code step, so no figure saw it.
     - The gate and vbp run in their own channel between vdd shields, with
       no code line in it, and the fine DAC no longer switches at the
       gate's side (L29). The worst step now moves the gate by 0.006 of an
       LSB. A one-LSB step in lock still moves the injected edge 7.7 to
       9.1 ps beyond its own share, a kick in the step's own cycle from the
       steered drains (row code_step, pending).
     - Unit test on the extracted netlist (summed, signed coupling of the
       lines one step switches, against a tenth of an LSB of gate voltage).
       ``injection`` bench code-step runs at N = 8 and 12, every corner
       (row code_step).
   * - L27
     - serious
     - The gate followed vbp through a 2.27 kohm transmission gate, which set
       the gate's time constant and carried its own share of the supply
       figure. Its comment called it low-resistance.
     - The gate is tied to vbp through a kit resistor with no switch, and a
       pull-up holds it at vdd while the DCO is off.
     - ``supply`` bench at every corner.
   * - L28
     - serious
     - At l = 1 the source's output conductance was 0.164 /V at tt, about
       20 ps of the supply figure with vbp following vdd exactly. There is
       no headroom for a cascode at 1.71 V.
     - Source and DAC units at l = 4 with the same W/L, and the bias diode
       on the same unit.
     - ``supply`` bench at every corner, with the source's share in its log.
   * - L29
     - serious
     - The fine DAC switched its units at their sources, so every step moved
       charge on the gate (bit 5 at tt: 1.4 mV, 28 ns of lag). A vbp
       capacitor that met the supply row stretched this past the gating
       window and broke the loop's settling at ss.
     - The DAC's units stay on and their drains are steered between the ring
       supply and a dump node near the ring's voltage.
     - ``injection`` bench code-step runs; loop bench settling at every
       corner.
   * - L30
     - serious
     - The extracted DCO missed the range at two crossings (0.8111 GHz lowest
       at slow devices with low passives, 125 C, 1.89 V; 1.1463 GHz highest at
       fast devices with high passives, -40 C, 1.71 V), because the core
       current follows the poly resistor while the load follows the MIM.
     - More source current at the top (5400 units) and a ladder of
       1.066^b in the redraw. The crossings now read 0.7681 GHz lowest and
       1.3056 GHz highest.
     - ``make crossings`` on the extracted DCO (doc/runs/crossings.rst);
       ``dco`` bench.
   * - R17
     - serious
     - A gate filter at 100 kHz would let the bias core's flicker through
       between the filter's corner and the injection's, about 4 to 5.5 ps at
       N = 10 against the bias chain's 1.5 ps share.
     - Filter corner at 10 kHz or below, set from the estimate by source.
     - ``model`` bench jitter by source at every corner.
   * - R18
     - serious
     - The source's output conductance was measured at tt with 0.37 V above
       Vdsat. At ss, 1.71 V and the top code only 0.11 to 0.16 V remain, and
       the source's share of the supply figure grows two to three times.
     - The source is judged at ss, 1.71 V and the top code, at l = 4.
     - ``supply`` bench at every corner, with each path's share.
   * - R19
     - serious
     - A gate of about 224 pF cannot follow vbp within a 1 us start-up on the
       bias's 0.22 mA, so the band search would end a band off.
     - A settle input bypasses the resistor during start-up, the bias
       gained start-up assists (0.1 % in 0.4 to 1.7 us), and the logic's
       start-up is 3 us.
     - Start-up run on transistors at ss, -40 C (``make startup``); ``model``
       bench lock time.
   * - R20
     - serious
     - Behind a slow filter a kick on the gate lasts the filter's time
       constant, so 1 fF a line does not bound a code step: a 127 to 128
       carry switches six lines at once.
     - The bound is on the summed, signed coupling of every line that one
       step switches, against a tenth of an LSB of gate voltage.
     - Unit test on the extracted netlist; ``injection`` code-step runs.
   * - R21
     - serious
     - About 9.5 mV sat across the bias core's 2.3 kohm, so the core pair's
       mismatch moved the ring by 5 to 9 % at 3 sigma, and no range row ran
       with mismatch.
     - A wider core with start-up assists: 5.8 to 6.6 % of ring current at
       three sigma, inside the corners' margins. A long-channel core reached
       1.5 % but settled in 13 to 19 us. The crossings' margin is still
       close (pending row review-R21-crossings).
     - ``dco_mismatch`` bench, eight fixed-seed samples at the slow and fast
       corners (rows range_low_mismatch and range_high_mismatch).
