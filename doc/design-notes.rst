Design notes
============

Each entry is a failure met while building Agoria, with its cause and the
fix. Figures are from schematic runs unless an entry says otherwise.

Oscillator
----------

Binary band weights could not span the corners
   The first DCO used binary-weighted MIM bands. With binary weights the
   largest relative band step is in band 0, and it has to stay 3 % under the
   fine range, which the 0.05 % fine LSB caps near 12.8 %. That limits the
   span to about 2x, while the slow-to-fast spread of the ring was 1.86x. The
   lowest frequency missed 0.8 GHz at the fast corner (1.17 GHz at -40 C) and
   at the typical corner at 125 C (``dco`` bench, first pass). The bands are
   now thermometer-decoded with geometric capacitor sizes (C(b) = 183 fF x
   1.048^b), so that every band step is about the same relative step, and the
   bias was changed so that the ring current no longer rises 1.56x from the
   slow to the fast corner.

Bias current spread over corners
   The first beta multiplier gave 1.56x more current at the fast corner than
   at the slow one, from the low resistor corner and a larger threshold
   difference. A threshold-difference core built from an hvt and a regular
   PMOS brought the spread to 1.04x in band 0.

Bias stuck at start-up
   The start-up device shorted the core's gate and drain nodes, so the core
   could rest at zero current. It now pulls the gate down, and a sense device
   turns it off.

Slow ring after a supply ramp at the slow, cold corner
   The 14 pF source gate was charged by 8.7 uA through a pass switch that
   was off at vbp = 0.86 V, and the ring ran at 75 MHz for microseconds. A
   35 uA vbp branch and a wider lvt pass switch fixed it.

Ring swing at the fast, hot corner
   The top of out000 reached only 0.994 V at ff_n40C_1v89 at 125 C. 5.5 %
   more current and a fixed 8 fF on each node raised it to 1.055 V.

Slow frequency settling and weak injection in the whole loop
   The first typical-corner loop run (first-pass DCO, 100 cycles) never held
   injection lock. The ring slipped one output period every 15 to 20
   reference cycles, so refd swept from -250 to +650 ps around the optimal
   edge. Two faults of the DCO and bias caused it. The ring's mean current
   pulls the source gate by a fraction of a millivolt, which the bias
   restores over a few hundred nanoseconds, so the free-running period drifts
   by 0.5 % after start and after each large fine step. The preset code was
   measured too early in that drift and left the ring 0.3 to 0.5 % slow. The
   stage-0 shorting switch was also too weak for the ring's devices. It held
   the ring at +0.32 % but not at -0.32 %, and at the slow corner each pulse
   moved the phase by only 30 ps. The preset search now measures each code
   after 300 ns in a run of its own.

Enable switch in series with the current source
   A series enable switch took 43 mV of the current source's gate drive and
   cut the ring current by 35 %. The enable now moves the source's gate
   between vbp and vdd instead.

Mirror unit mismatch over corners
   A narrow DCO source unit mirrored from a wide bias device gave a 2.1x
   current spread over corners. The bias mirror now uses the same unit
   device (w = 0.42, l = 1) as the DCO's source and fine DAC.

Band overlap at the slow corner
   With a 7.7 fF unit band capacitor the least overlap was 2.67 % at
   ss_125C_1v71. A 7 fF unit gave 3.23 %.

Inline comment on a device line
   An inline ``*`` comment after a wire-load capacitor stopped ngspice with
   "unknown parameter". Comments now stand on their own lines.

Bias start-up time
   The first bias moved vbp onto about 5 pF of mirror gates with about
   20 uA, so it took a few hundred nanoseconds to settle after enable. The
   product's start-up step allows 1 us. The whole-loop run starts with the
   analog side enabled and settled from the operating point instead of
   simulating that wait.

Logic
-----

Co-simulation port wider than 32 bits
   A 35-bit output port on the d_cosim wrapper hung ngspice, because the
   Icarus shim carries each port in one 32-bit word. The wrapper has two
   output ports (3 and 32 bits), which ngspice still sees as one 35-node
   vector. The shim lists a vector's nodes from the top bit down.

Combinational loops in synthesis
   Begin-of-state pulses fed back into the done and fail flags and the count
   window's end. Those outputs no longer depend on the begin pulses.

Unknown outputs in the first reset bench
   The bench started with rst_n low and no edge, so the asynchronous resets
   never fired. The bench now drives a real falling edge.

FTL run-away during DLL pull-in
   While the DLL was still pulling refd in, every FTL decision read the
   phase error, and the FTL walked the fine code 10 LSBs off target. The FTL
   now waits until the DLL's decisions have alternated twice.

Preloaded start on the wrong ring edge
   A start from preset codes went straight to tracking with the shorting
   switch. The switch is symmetric, so the ring can lock with out000 falling
   at the pulse, and refd then settles half a period from the optimal edge.
   A preloaded start now drives the pull-downs for 32 cycles first, as
   Injection Edge Calibration does.

Shorting switch can hardly advance the ring
   A trial third pass of the DCO measured the phase response of one pulse.
   A short held for about a quarter period stalls the whole ring, so a
   pulse almost only delays it: the most advance was about 45 ps at tt and
   35 ps at ss_125C_1v71 with a w = 2 to 3 lvt switch, none at w = 6, and a
   w = 16 switch did not hold +0.5 % even at tt. With one pulse in four
   skipped the ring held 1 % fast at every corner but slipped at 0.375 %
   slow. The injection was reworked, see the Injection section.

Calibration ended on the replica's edge
   Injection Edge Calibration dithered on repinj and kept that code, but the
   replica marks only the pulse's leading edge and led the ring's injected
   edge by 71 ps at N = 12 in the first loop (design review R12).
   Calibration now uses the replica only to pick out the injected edge.
   Once refd meets repinj, the detector moves to fb and the delay loop
   pulls refd onto the nearest rising edge of fb in 4-LSB steps, then in
   1-LSB steps after the first change of sign, carrying between fine and
   coarse codes as tracking does. After the second change of sign it
   dithers for 16 cycles (eight fresh decisions) without carries and loads
   the midpoint, which is held for two cycles before Optimal Edge Search
   starts two taps away from it. In the logic bench (cocotb around
   model.loop.Plant, model) the held code put the detector's decision
   instant within 2 ps of the injected fb edge in every cold start at every
   corner, N and mode. The search still found the right edge with the
   replica 0.9 T_out/4 early or late at N = 8 and 12 and with the held code
   moved 15 ps either way.

Fallback residual depends on the sign of the ring's error
   In the fallback mode the frequency loop settles where the edge after a
   skipped pulse meets the edge after an injected one, so the pulse's shift
   of the first edge, delta, leaves a residual of about -delta / T_ref. The
   model applies delta to the first ring edge after the pulse starts, which
   is the injected edge itself when the ring is late (e > 0) and the
   tracked edge when it is early, and the measured delta is zero for e < 0
   and 24 to 55 ps for e > 0 at the typical corner. The residual therefore
   switches with the sign of the static error. The bench accepts a fallback
   residual between 0 and -delta(0) / T_ref, within 0.1 %, and checks that
   the two R1 starts at +-0.3 % end within 0.1 % of each other. With a
   first version of the typical corner's tables, whose delta cancelled w
   for e < 0, the first edge after a pulse carried no correction, the
   decision at the skipped pulse carried no frequency error, and four
   fallback cases ran the ring 1.1 % fast with flips; the tables now
   committed give 0.01 to 0.03 % in every fallback case.

Design review R4 at -1 % is beyond the ring's injection range
   At N = 12 a 1 % error moves the ring by 100 ps a cycle. With the fast
   corner's measured injection the static error at -1 % is near 150 ps, and
   a skipped pulse takes it past T_out/4 (208 ps), so the ring flips onto
   its falling edge in the first cycles whatever the logic does. The bench's
   case at the fast corner (the one R4 names) passes at +1 % and stays as a
   listed miss at -1 %. Outside the bench, the same starts flipped at the
   typical corner in both directions and locked after 6 and 16 flips at the
   slow corner. Starts at +-0.4 % lock without loss of lock and with the
   fine-to-coarse carries that R4 is about.

Optimal edge one coarse tap above code 0 at N = 8, fast corner
   The converged coarse codes of the optimal edge at N = 8, 10 and 12 are
   4, 6 and 7 at the typical corner, 7, 8 and 9 at the slow corner and 1,
   3 and 5 at the fast corner (logic bench, model with the model bench's
   tables). At the fast corner and N = 8, 190 ps of edge drift toward the
   reference (100 C at 1.9 ps per degree) runs the delay line to coarse
   code 0 and raises loss of lock, while the same drift the other way
   holds. This is the margin of design review R2 and L6, and the case is a
   listed miss until refi's tap or the delay ahead of the pulse generators
   moves.

Lock declared while the ring flips
   In the +-1 % cases lock was declared after 1.48 us and lost soon after,
   while the ring flipped back and forth between its edges. The lock rule
   (balanced frequency and delay decisions over 32 updates, counts within
   one) does not see flips that alternate. This is open.

Logic bench cost
   The whole logic bench (53 closed-loop cases, about 153 000 reference
   cycles) costs 83 CPU seconds, 0.54 ms a reference cycle, in Icarus with
   cocotb on one core. A cold start to lock at N = 12 takes 28.8 us at the
   typical corner, 30.3 us at the slow and 29.5 us at the fast (model).

Delay line
----------

MIM capacitors as the fine load
   The kit's corner spread on small MIM capacitors is about +31 % at the
   slow corner and -25 % at the fast one, so a MIM fine load did not track
   the coarse step. The fine load is now the channel and source diffusion of
   lvt switches, which track the coarse step within +-7 %.

Fine MSB step backwards at the fast corner
   The switch gates kicked their code lines through the driving buffer, and
   the wide MSB line moved most, so the 31 to 32 step was -3.96 ps at
   ff_n40C_1v89. Each code bit now has a local driver scaled with its weight.

Binary weights by width
   Diffusion perimeter does not scale with width, so widths alone gave
   uneven weights. The units are repeated with m instead.

refi following the coarse code
   Three-state mux inputs left floating internal nodes that coupled back
   into the taps, and refi moved by up to 1.5 ps with c0. Each tap now
   drives the mux through an inverter of its own, which holds refi within
   0.6 ps over the whole code range.

Code changes while an edge travels the chain
   The logic changes the codes just after the reference's rising edge. A
   mux that switches between two taps at different levels would glitch
   refd. At that moment the rising edge has not reached tap 0, but the
   previous falling edge can still be in the upper taps at the slow corner,
   so the delay loop only ever moves between neighbouring taps, and the
   codes in use stay well below the taps that are still high.

Pulse generator and detector
----------------------------

Pulse width over corners
   A plain inverter chain gave +32 % / -21 % width from tt, and a resistor
   with a MIM capacitor +34 % / -27 %, because the kit pairs high resistors
   and capacitors at the slow corner. The kept design ramps a gate
   capacitor through a three-segment xhigh poly resistor, and is still +28 %
   to +47 % wide at ss_125C_1v71. Driving the resistor straight from refi
   narrowed the spread but moved the rising edge by up to 10 ps with the
   width code, so it was dropped. The width stays open against its
   +-15 % target.

Width code 01 barely changed the width
   Its series switch had little gate drive because the resistor tap sits
   near vdd. That segment was lengthened instead.

Late enable changes
   The gating latches close one to two gate delays after refi rises, so an
   en_short change within about 60 ps of refi's edge can pass a partial
   pulse. The logic changes it 1.5 ns or more before refi.

Divider and output buffer
-------------------------

Output buffer delay against input slope
   Without feedback, fb came up to 43 ps later for a slow ring than for the
   replica's fast pulse, because the converter integrates a current that
   grows with the input slope. A kit poly feedback resistor on each first
   inverter makes the stage switch where the input currents cross. The
   remaining difference is 8 to 18 ps, depending on corner and swing.

Output duty cycle at the slow, cold corner
   out reached 55.3 % at ss_125C_1v71 at -40 C and 1.2 GHz with a weak
   pre-driver PMOS. A pre-driver PMOS three times the NMOS gives 51.4 %.

Single converter
   One converter with a feedback resistor gave 43 to 44.5 % duty at
   ss_125C_1v71, from the mirror's uneven edges. Two converters, one for
   each input phase, are kept.

Whole loop
----------

Operating point of the whole loop at the slow corner
   At ss_125C_1v71 the first whole loop's operating point did not converge:
   the matrix was singular at out300, dynamic gmin stepping failed, and a
   model expression overflowed during true gmin stepping, so the run stopped.
   Only out000 and out180 had initial values. The all-transistor runs now
   start every DCO, bias, pulse generator and output buffer node from a
   settled run with injection on.

Preset codes before the bias had settled
   See the oscillator entry on slow settling. The preset search measures
   each fine code in a run of its own after 300 ns.

Whole-loop run past the time budget
   The whole loop on transistors cost 29 CPU seconds a reference cycle, so
   100 cycles took 49 CPU minutes at the typical corner, and a wall-clock
   limit on the run stopped it in CI. Replacing only the oscillator and the
   divider with models does not cure this on its own. A trial deck with ideal
   ring waveforms on all six nodes cost 23 CPU seconds a cycle, and 12 with
   only the two nodes that the output buffer taps (tt, 20 ps steps, 5
   cycles), because the delay line (388 devices), both pulse generators, the
   detector and the code buffers stay on transistors and the output buffer
   still switches at 1 GHz. Looser tolerances (reltol 2e-3, 40 ps steps) saved
   7 %. The settling run with the behavioural ring inside the co-simulation
   costs 24 CPU seconds a cycle at tt. The bench therefore bounds every run by
   a cycle count: the settling run (34 cycles) starts in tracking from a logic
   state made by the logic alone in Icarus, so no analog time goes into the
   register writes and the pull-down cycles, and the all-transistor runs (17
   cycles held, 12 for each step) continue from its last cycle.

Restoring the logic's state
   The all-transistor runs restore every register of the controller by
   hierarchical assignment in the co-simulation wrapper, with reset held
   released. The register list is read from the RTL (targets of nonblocking
   assignments, through the instance tree), so it follows changes of the
   logic. The settling run writes the state of every cycle ($fflush after
   each, because the co-simulation never closes the file), and the continued
   run starts from the last one.

Time reversals in the co-simulation
   The behavioural ring runs on Verilog delays inside d_cosim. When ngspice
   rejects a time point after the co-simulation has run past it, the Icarus
   shim prints "time reversal" and keeps the event, which moves a ring edge
   by less than one time step (176 messages in 10 cycles at tt). The bench
   counts them and does not fail a run on them. Error lines printed while
   gmin stepping finds the operating point, before the transient's initial
   solution, no longer fail a run either (L9). The power bench had failed on
   one at tt; it now gives 7.089 mW (schematic, tt).

Single-pulse fit locked to its own pulses
   The fit of w(e) first fired single pulses at a fixed spacing. A pulse that
   moves the ring by nearly the spacing's fraction of a period (the short:
   83 ps against T/12), or one that restarts the ring (the reworked
   injection), leaves every pulse at the same timing error, so the table
   held one point. The spacing now steps a different fraction of a period
   from pulse to pulse.

Pulse timing of the delay line's refi
   In the settling run the pulse came 50 ps later after ref (2795 ps) than
   the delay-line block run and the ring run together predicted (2745 ps),
   because the block run loaded refi with 20 fF instead of the tap wire and
   both pulse generators. The block run now loads it with 34 fF, and the
   initial-condition run places its pulses with the delay measured in the
   settling run.

Lock polarity with the stage-0 short
   With the symmetric stage-0 short the ring holds either polarity of out000,
   and the pull-down priming left out000 rising about 480 ps after the pulse,
   almost midway between the two lock points (tt, second-pass DCO). Two runs
   of the same priming ended in opposite polarities. The reworked injection
   (pull-down on out120 and pull-up on out300) has one lock point, and the
   initial-condition run now fails the bench if its ring does not hold the
   ring run's timing error within a quarter period.

Stale first decision of a restored start
   The settling run starts in tracking from the logic's own prelude, so the
   first decision that the delay loop reads is whatever the detector's SR
   latch held at the operating point. At ff_n40C_1v89 that read refd early,
   the delay loop stepped once the wrong way, saw its decisions turn and
   dropped to 1-LSB steps after one cycle, which leaves 200 ps to pull in at
   2.5 ps a cycle. The settling run now starts the latch holding early = 1
   (refd late, as the preset places it) and the prelude feeds early = 1.

Divider count after a restart
   The continued runs start the divider from its operating point, and its
   counter joins the count within two of its clocks, so the first divider
   period read 8 output periods at ss_125C_1v71 and the bench failed the
   count check. The check now leaves out the period before the second divider
   edge and prints it.

Wall time of the loop bench with one ngspice process
   Run with one ngspice process each (three corners side by side, about ten
   ngspice processes from all benches on eight cores), the typical corner took
   44.6 CPU minutes but passed signoff's 60-minute limit in the last step
   run, and the fast corner would have. The held run now starts first when
   the runs queue, and the settling run is 30 cycles. With three processes
   the continued runs go side by side, which CI's budget assumes.

Offset between the behavioural and the transistor ring
   The settling run left refd 6 to 12 ps after the behavioural ring's optimal
   edge at tt, but the transistor ring's optimal edge sat about 30 ps
   earlier, so the held run started at 42 ps and the delay loop walked it
   down at its fractional step (about 1 ps a cycle). The lock error is that
   start (tt 41.9 ps, ss 30.7 ps). The behavioural ring's output edges drive
   the output buffer through an ideal ramp, which times fb differently from
   the ring's own edges; fitting that delay in the ring run is the next fix.

Drift check read the restart
   The held run's drift check compared the optimal edge after each skipped
   pulse over all four gating periods. At ff_n40C_1v89 the first one sat
   11 ps before the others (0.148 %), while the last three agreed within
   3.4 ps (0.034 %): the ring was settling into the loop from the
   initial-condition run, not drifting. The check now uses the gating periods
   after the first and prints all four.

Injection
---------

Attempts are numbered in order. Unless stated, each phase response is from
bench/injection_runs.py (schematic; bias, DCO, both pulse generators and both
output buffers on transistors; settled free-running ring; single pulses each
against the same run without a pulse), at tt_025C_1v80, band 7, fine 131,
width code 1 (N = 10 codes), pulse 248 to 288 ps wide. e is the pulse's inj
rise minus the nearest rising ring edge (positive: ring early); w is the
shift of the ring's late edges (positive: delayed). Runs are under
build/injection/scratch/.

Attempt 0, reference: shorting switch w = 2 on stage 0 (spice/ as found)
   Run base-tt. Most delay 122 ps, most advance 60 ps a pulse, predicted
   lock range +0.82/-0.15 %. w(e) repeats
   every half period (lock on either edge); the restoring span around the
   lock point runs from the most advance about 100 ps before it to the most
   delay about 170 ps after it.

Attempt 1, pull-up and pull-down pair on the stage-0 outputs (no short)
   A PMOS (to the ring supply, gate from an inverter of inj) pulled out000
   up and an NMOS pulled out180 down, with off copies on the other nodes.
   Runs pair4-tt (NMOS 4 um, PMOS 8 um), pair8-tt (8 and 16 um) and
   pair4s2-tt (pair 4 um with the w = 2 short). The pair cannot overpower
   stage 0's own devices, which hold the outputs through their 20 um NMOS:
   the most advance was 19 ps (pair4), 28 ps (pair8, besides one pulse
   that slipped the ring a whole period) and 9 ps (pair4s2), with a dead
   zone about 400 ps wide where w stays within +-20 ps, and delays of 124
   to 440 ps where the pulse holds out000 over its falling edge. Predicted
   lock range +1.24/-0.14 % (pair4) and +0.89/-0.05 % (pair4s2). The off copies slowed the ring by 2 to 5 % at these codes. Dropped.

Attempt 2, inj on pull-downs of out060 and out120 (the calibration's pair)
   The tracking pulse drove its own NMOS pull-downs on out060 and out120,
   with off copies on out240 and out300, the short removed (runs pd2-tt,
   pd4-tt, pd6-tt, pd8-tt; pd2s2-tt kept a w = 2 short beside them; pd8
   also at N = 12, band 3, run pd8-tt-n12). Most advance 18, 78, 54 and
   67 ps a pulse for w = 2, 4, 6 and 8 (30 ps with the short), most delay
   227 to 485 ps. Waveforms of pd8 show why the advance stays small: the
   pull-downs take out120 low 130 ps early, but out060 is already falling
   at that point of the cycle, so only one half of stage 0 is advanced,
   and its cross-coupled load holds out000 low until out180 falls at its
   own time. A wider pull-down only strengthens the delay side. Dropped.

Attempt 3, both inputs of stage 0 switched at once (kept)
   The pulse pulls out120 down through an NMOS and out300 up to vdd
   through a PMOS whose gate comes from an inverter of inj inside the DCO,
   with off copies so that both nodes carry the same load; the short and
   its tied-off copies are gone. Stage 0 then turns with its own drive, and
   the ring restarts from the pulse's leading edge. Runs d2n6-tt-n12,
   d2n12-tt-n12 and d2n20-tt-n12 (tt_025C_1v80, band 3, fine 128, width
   code 2, 1.15 to 1.20 GHz, pulse 247 to 251 ps): w follows e over the
   whole period. NMOS 6 um: w = -293 ps at e = -410 ps, -59 at -89, +57 at
   +70, +309 at +345 (w/e about 0.7); 12 um: about 0.9; 20 um: about 1.1,
   a slight over-correction. Predicted lock range +1.63/-1.49 % (6 um),
   +1.87/-1.73 % (12 um), +2.13/-1.76 % (20 um). 6 um holds well past the
   0.5 % needed with the least load on the ring, so it is kept. The
   lock point sits 5 to 24 ps after inj's rise, at the pulse's leading edge
   rather than its trailing edge, so the pulse width and its spread over
   corners no longer set it. 6 um is in spice/dco.spice.

Output buffer tap after the injection change
   clk_out and fb stay on out000 and out180. The pulse now pulls out120 and
   out300, the outputs of stage 2, and no longer touches stage 0, whose
   outputs are driven by the stage alone. In the injection bench's phase
   response at tt_025C_1v80, N = 12 (schematic), the first edge after a
   pulse that lands within 60 ps of the lock point moves 0.2 to 1.1 ps at
   stage 0, 2.4 to 12 ps at stage 1 and 14 to 34 ps at stage 2, so stage 0
   is the quietest tap. A move of the tap to stage 1 would also add one
   stage delay (T_out/6, 139 ps at N = 12) between the injected edge and fb
   that the replica does not carry. spice/agoria.spice is unchanged.

Injection bench, method
   bench/injection.py holds bias, DCO, pulse generator and output buffer on
   transistors, refi from a kit buffer (sky130_fd_sc_hd__buf_4), the ring
   nodes loaded by the output buffer, clk_out by 100 fF and fb by its wire
   and the divider and detector inputs. Each N starts from a settled ring:
   180 ns at a coarse step from a kick, then 80 ns at 52 steps a period,
   whose last point gives initial conditions on every node; the bench fails
   if the frequency moved more than 0.05 % between the last two 30 ns
   windows. w(e) and delta(e) come from single pulses over one ring period
   (12 at N = 12, 8 at N = 8 and 10), each against the same run without a
   pulse. The limit at each sign is predicted from e[k+1] = e[k] - w(e[k])
   + N dT with one pulse in four skipped, lost once e leaves the lock
   point's basin (the nearest non-restoring zero of w, or the measured
   range). At N = 12 held runs, each from its own settled state at a fine
   code, check 0.8 and 1.1 of each predicted limit (and 0.5 if 0.8 was
   lost), for 12 reference cycles. The figure is the smaller of the largest
   free-running errors held at each sign. N = 8 and 10 are predicted only.

Held runs against the prediction
   The first held runs placed the first pulse with the pulse generator's
   delay from refi, not from the reference source ahead of the kit buffer,
   so the ring started 0.2 periods early and a slow ring held at -1.33 %
   (tt_025C_1v80) and -1.19 % (ss_125C_1v71) read as lost. Counted from the
   first pulse's measured error, the tt run's errors at each reference
   edge (-0.24 to -0.36 periods, steady) agree with the prediction's
   (-0.28 to -0.44). The placement now uses the measured source-to-inj
   delay and the judgement starts from the first pulse's own error.

Injection bench results, stage-2 injection (schematic)
   From ``signoff sim signoff/agoria.toml injection --corner C`` with the
   final spice/ (runs under build/injection/bench-tt, bench-ss, bench-ff).
   Held runs at N = 12, 12 reference cycles each, one pulse in four
   skipped; a run counts as lost once the ring's error at a reference edge
   leaves the basin measured by the phase response, even if it then
   settles. N = 8 and 10 are predicted from the phase response only.

   ============  ======================  ======================  =========  ========
   Corner        N = 12 held (fast)      N = 12 held (slow)      Figure     CPU
   ============  ======================  ======================  =========  ========
   tt_025C_1v80  +1.330, +1.811 held     -1.008, -1.373 held     1.373 %    16.6 min
   ss_125C_1v71  +1.347 held, +1.829     -1.002 held, -1.379     1.002 %    15.2 min
                 slipped                 lost
   ff_n40C_1v89  +1.372, +1.859 held     -1.168, -1.616 held     1.616 %    25.9 min
   ============  ======================  ======================  =========  ========

   The tt figure is from run bench-tt-final (the final bench), ss from
   bench-ss, which placed the single pulses over a 6 ns window instead of
   4 ns plus four ring periods (the same N = 12 result at tt either way),
   and ff from bench-ff. At ff_n40C_1v89 every run's operating point from
   its initial conditions needs dynamic gmin stepping, which takes the
   bench past 20 CPU minutes.

   Predicted from w(e): tt +1.70/-1.25 % (N = 12), +2.03/-1.65 % (N = 10),
   +2.55/-1.99 % (N = 8); ss +1.63/-1.21, +2.00/-1.52, +2.33/-2.01 %; ff
   +1.71/-1.46, +2.31/-1.64, +2.32/-1.94 %. Most advance and delay a pulse
   at N = 12: tt 301 and 305 ps, ss 346 and 312 ps, ff 390 and 316 ps. The prediction runs out where the measured w(e) table ends, so
   it reads low at tt, where both outside runs still held.

Met rows after the change (schematic, dco bench as in the working tree)
   tt_025C_1v80: f_low 0.6746 GHz (125 C), f_high 1.4349 GHz (-40 C),
   overlap 4.747 % (125 C); run build/injection/dco-tt_025C_1v80.
   ff_n40C_1v89: f_low 0.7352 GHz (125 C), f_high 1.4594 GHz (-40 C),
   overlap 5.146 % (125 C); run build/injection/dco-ff_n40C_1v89.
   ss_125C_1v71 at 125 C: f_low 0.6084 GHz, f_high 1.4408 GHz, overlap
   3.946 %. At -40 C the dco bench stopped on its own measurement: band 15
   runs near 0.55 GHz, and the drift check's 5 ns half-windows hold only two
   rising edges where it needs three; the ring oscillated through all
   bands (run build/injection/dco-ss_125C_1v71). power at tt_025C_1v80:
   7.089 mW (run build/injection/power-tt).

Supply bench
------------

DCO bench measured before the bias settled
    The DCO bench measured each band 2.5 ns after start, from the operating point, while the
    DCO's 14 pF source gate and the bias settle with a time constant of about 60 ns and the ring
    drifts 0.5 % meanwhile (bias and DCO, band 8, typical corner at -40 C: 0.942 GHz in the
    first 25 ns, 0.9298 GHz after 300 ns). A full-scale fine step kicks the source gate by
    12 mV and takes over 100 ns to settle, while a band step settles within 10 ns (typical corner,
    125 C). The bench now makes one run for each fine code, holds band 0 for 150 ns and then steps
    through the bands every 18 ns, measuring the last 14 ns of each hold. It checks that the
    frequency over the two halves of each window differs by less than 0.1 %.

Supply bench: lock codes from the free-running scan were off lock
    The supply bench first set the fine code from the free-running frequency and corrected it by
    the error after the skipped pulse, divided by T_ref times the fine code's relative frequency
    step (4.1 ps a code at N = 10). On transistors the error after the skip moves about 7 ps a code,
    because the delay loop's reference (the mean of the two optimal edges before the skip) moves
    with the frequency error too. The ripple runs then sat 25 to 40 ps past lock, and the skipping
    pattern alone gave 75 ps peak-to-peak (typical corner, first DCO injection, N = 8 and 10:
    101.7 and 103.3 ps in all). The bench now makes two lock runs eight codes apart and takes
    each mode's code where the line through them crosses zero.

Supply bench: DCO source gate started off its settled value
    The free-running scan ran on an ideal supply, while the bench feeds the blocks through 1 ohm,
    which drops about 3 mV. The source gate follows the supply through the bias and took its
    starting value from the scan, so it settled by 3 mV with a 60 ns time constant through the
    lock and ripple runs, and the ring sped up during the ripple run (error after the skip
    -19.5 ps at N = 8, typical corner, against -5 ps in the lock run one code away). The scan now
    runs on the bench's supply network.

Supply bench: lock runs end before the injection has settled
    The two lock runs of each N measure the error after the skip over the third gating period
    only. At the typical corner the second and third gating periods still differ by up to 25 ps,
    so the interpolated codes land three to four codes past lock, and the ripple runs read a
    residual error of -12 to -15 ps after the skip (about 0.12 % of frequency). The skipping
    pattern then carries a small sawtooth, which the figure includes. Longer lock runs (16 or 20
    cycles) would remove it at about 70 CPU seconds a run more.

Supply bench: figures and where the jitter comes from
    Schematic, typical corner, 10 mV peak-to-peak at 5 MHz through 1 ohm and 200 pF, codes held
    at lock, one pulse in four skipped, clk_out against an ideal clock over one whole ripple
    period: 62.2, 61.1 and 59.9 ps peak-to-peak at N = 8, 10 and 12 (the specification's 80 ps is
    met), 86.7 ps with the fallback mode's code at N = 8. Of the 62 ps, 24 ps repeat every gating
    period and are there without ripple (the skip), and 52 ps follow the ripple. refi moves 15 ps
    peak-to-peak, and with the ripple on the delay line's supply alone clk_out moves 14 ps beyond
    its skipping pattern, so the 16 taps ahead of the pulse generator take about 15 ps of the
    budget. The pulse generator adds under 3 ps from refi to inj, and the rest (about 35 to
    40 ps) is the ring and its output converter. The bench costs 57 CPU minutes a corner at this
    corner (about 1000 devices at 30 ms a time point), against the 15 minutes planned for it.

Supply bench: pulse generator's operating point at the slow corner
    At ss_125C_1v71 one of the two lock runs at N = 12 (band 2, fine 76) started from an operating
    point with the pulse width node at -2.7 V, drive at 3.26 V and the stretch latch set, and the
    pulse generator never fired in 12 cycles, while the run at fine 76 minus 8 started normally.
    The bench stopped on it (fewer than two injected edges), so the slow corner gave no figure.
    The lock runs now give the operating point a guess for both pulse generators at rest. Whether
    the pulse generator can power up in that state on the bench of its owner is not known; an
    operating-point or supply-ramp run of the pulse generator alone at the slow corner would show it.

Supply bench at the slow corner: partial figures
    After the bench stopped at ss_125C_1v71 (see above), the ripple runs were made by hand from
    the bench's own lock runs with its functions. N = 8 gives 61.5 ps peak-to-peak (17 ps of
    skipping pattern, 55 ps following the ripple, refi 26 ps, residual error after the skip
    -7 ps), inside the specification's 80 ps. The N = 10 ripple run stopped at 132 ns on
    "timestep too small" (node ven_pd#branch), and N = 12 was not run again before the deadline,
    so the slow corner has no bench figure. ff_n40C_1v89 was not run.

DCO bench figures after settling
    Schematic with spice/dco.spice as of 17:13, each band measured after settling (drift within a
    window at most 0.002 %), about 4 to 4.6 CPU minutes a temperature. ss_125C_1v71: f_low 0.5682
    and 0.6084 GHz, f_high 1.4164 and 1.4408 GHz, overlap 5.31 and 3.95 % at -40 and 125 C.
    ff_n40C_1v89: f_low 0.6804 and 0.7352 GHz, f_high 1.4594 and 1.4866 GHz, overlap 7.09 and
    5.15 %. tt_025C_1v80: f_low 0.6184 and 0.6746 GHz, f_high 1.4349 and 1.4782 GHz, overlap 6.60
    and 4.75 %. The least overlap stays at the slow corner, 125 C, with 0.95 % of margin.

Loop model
----------

Figures are model estimates built from schematic block runs of the model
bench (bench/model.py, ``signoff sim signoff/agoria.toml model --corner C
--out build/model/C``). Jitter is always an estimate: ngspice has no
periodic noise analysis and its devices are silent in transient.

Integrated jitter estimate above 8 ps at every corner
   The estimate (10 kHz to 50 MHz, worst of N = 8, 10 and 12) reads 9.88 ps
   at tt_025C_1v80, 9.17 ps at ss_125C_1v71 and 10.54 ps at ff_n40C_1v89
   (runs build/model/tt_final2, ss_final2 and ff_final2, model estimate
   from schematic block runs). Almost all of it is the ring's flicker
   noise: at tt the ring's white noise alone gives about 0.5 ps after
   injection, the reference 0.08 ps and the delay line with the pulse
   generator 0.26 ps. The impulse sensitivity from 20 kicks of 5 fC into
   out000 is lopsided, from -0.65 ps/fC near out000's rising crossing to
   +0.29 ps/fC near its falling one (tt), so its mean over the cycle (-123
   s/C against 281 s/C rms) turns the flicker current of the ring's
   minimum-length devices (about 2e-16 A^2/Hz at 1 kHz into a held node
   near the rising edge) into frequency noise. Injection removes that only
   to first order, which leaves phase noise flat per decade between the
   frequency loop's bandwidth (0.4 to 0.5 MHz) and the injection's corner
   (about 10 MHz), near -93 dBc/Hz at 1 MHz (doc/phase_noise.png).
   Attempt 1: injection's high-pass alone read 11.8 ps at tt. Attempt 2:
   the frequency loop's own correction of the ring's frequency below its
   bandwidth, which the loop applies, gave 9.0 ps at tt and 8.6 ps at ss
   with a 14-pulse phase response. Attempt 3: the injection's slope at the
   lock point, which sets the high-pass corner, now comes from a
   least-squares fit over the four nearest points of a 10-pulse response
   (0.70 at tt, 0.74 at ss), since the two points on either side of the
   lock point gave 0.68 to 0.79 depending on where the pulses fell; the
   final figures above are from that. A white-only run of the same data
   (0.5 ps) places the miss in the ring and not in the model's filters.
   The remedy is in the oscillator: longer ring devices (twice the minimum
   length where the top band allows) and edges of matched strength, so
   that the sensitivity has less mean. The row stays missed until the DCO
   changes.

Detector offset sweep stopped by coinciding breakpoints
   The first sweep slid fb past refd with two pulse sources whose periods
   differed by 1 ps. Where their edges came within a few ps of each other,
   ngspice stopped with "timestep too small" (tt_025C_1v80, at skews of -4
   and +54 ps). The sources are now sines into kit buffers, which put no
   breakpoints in the run. The detector decides early when fb leads refd by
   more than 11.9 ps at tt and 13.2 ps at ss.

Recovered operating-point errors in the injection-path run
   With the DCO held off, the operating point of the delay line, both pulse
   generators and the replica buffer goes through gmin stepping, during
   which ngspice prints "out of range for ^" errors from the pulse
   generators' resistor models before the stepping completes. The model
   bench's runner ignores errors inside a stepping that completes and fails
   the run on any other.

Delta of the injection's phase response in the model's terms
   The injection runs report delta as the whole shift of the first fb rise
   after the pulse starts. Near lock the ring's edge sits 6 ps (tt) and
   55 ps (ss) after the pulse's start, and 27 ps before it at ff, so for a
   ring earlier than that the first fb rise after the pulse belongs to an
   edge that the pulse did not move. The model's delta is the extra shift
   of the first ring edge after the pulse's start beyond w, so the bench
   takes delta minus w where the edge follows the pulse's start and zero
   before it. The tables carry the pulse's start (pulse_ps) beside the lock
   instant (refi_ps).

Jitter estimate method and the reference profile it assumes
   The estimate is built from schematic runs at the bench's corner. Twenty
   5 fC charge kicks into out000 of the free-running ring in one transient
   (200 steps a period) give the impulse sensitivity. .noise (sparse solver)
   with the six ring nodes held at twelve points of one cycle gives the
   noise current into a node; its white part is weighed by the sensitivity
   squared and its flicker part by the square of the cycle's mean of h
   times the noise amplitude, for six alike nodes. The ring's timing noise
   is high-passed by injection (one pulse in four skipped) and by the
   frequency loop's correction. The reference is an assumed 100 MHz crystal
   oscillator of -100 dBc/Hz at 100 Hz, -128 at 1 kHz, -148 at 10 kHz, -158
   at 100 kHz and -162 from 1 MHz, which appears N times larger in phase at
   the output (20 log N dB) and is low-passed by injection. The delay line
   and pulse generator ahead of the injection add white jitter at the
   ring's own white rate per unit of their 2.0 to 4.2 ns delay. The
   skipping pattern's in-band part (f_ref / G) is added from the model's
   steady pattern in each mode. doc/phase_noise.png is drawn by
   bench/plot_phase_noise.py from the typical corner's run.

Sign-off runs
-------------

Settling run too short at the fast corner
   In the clean-clone sign-off run the fast corner's settling run ended its
   30 cycles with the frequency loop still in whole-LSB steps (its errors
   had not come within 10 ps of their end), so the held run's optimal edge
   after each skipped pulse moved from 1208 to 1234 ps over four gating
   periods, 0.141 % against the drift check's bound, and the bench gave no
   figure at ff_n40C_1v89. The typical and slow corners settled in 14 and 11
   cycles. The settling run needs to run on, by a bounded count, until its
   codes have settled. This is not done yet.

Sign-off one job at a time
   .ci/run exported OMP_NUM_THREADS=1 ahead of `signoff run -j "$(nproc)"`,
   and nproc honours that variable, so sign-off ran one bench at a time on
   eight cores. The variable is now set only for each ngspice process, by the
   bench's runner, beside its .spiceinit.
