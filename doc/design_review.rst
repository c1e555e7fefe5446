Design review
=============

Each finding below is a failing case, given with its severity, the fix that the plan took, and the test or run that covers it. The cases of the first review were worked by hand through the plan before design work. A second set of cases, found later by reading the plan and the specification, follows the first. The reviews of the first transistor loop, of the corners, of the ring, divider and loop start, and of the plan for the two-run loop follow in that order.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - A one-period mux window must open exactly half a period before the edge, so 10 ps of skew gives a 10 ps period error that calibration can't see.
     - serious
     - Half-period mux window centred on the edge, clean within plus or minus T/4, and a separate one-period PFD gate.
     - ``make review-r1`` (benches/mux_sweep.py) holds the pump and moves each reference edge to a chosen offset from the ring's own edge at the mux. At tt and N = 30 on the schematic the replaced edge lies 55.3 to 55.9 ps after the reference, and the mux delay of the ring edges either side of it moves by at most 1.8 ps, for references from 1 to 33 ps after the ring edge. An earlier reference moves the ring's next edge by 3 to 6 ps from −11 to −27 ps and by 31 ps at −48 ps, because that edge then reaches the mux while the window closes. Fails at ±50 ps. The other ratios and corners are not run.
   * - R2
     - CMOS stages in the sampler's clock path that nothing replicates put the calibrated edge about 100 ps off, and the trim pins.
     - serious
     - Zero the sampler first on replaced cycles through a 6-bit delay trim of 1 ps steps, then trim the pump.
     - Pump bench with sampler zeroing at each corner. Not built yet, because the calibration logic is not built.
   * - R3
     - Nothing lines the window up with the reference after the counter starts, so the window can land one or two ring cycles off.
     - serious
     - Alignment with the pump held, stepping the window by delay select or a swallowed count until in_window holds for four edges.
     - ``make logic`` (tb/nipsy_tb.sv on the core model with tt parameters): case align_phases aligns from all three divider phases with slow and fast release, and case phase_sweep sweeps the start over one ring period. Both pass. The transistor run of ring, ilfd, cml2cmos, tspc_div and sel_gen from each divider state is not built yet, and the transistor loop starts from a counter state found by a first run, as the alignment would leave it.
   * - R4
     - A divider at half the ring's current swings half as much and does not track the ring over a band.
     - serious
     - The divider is a time-scaled copy of the ring stage with three times the node capacitance.
     - ``make review-r4`` (benches/divider.py) at tt on the schematic: the divider's free-running rate lies up to 2.9 % from a third of the ring's (band 0 high, bands 8 and 15 low), against 1 %. Missed and listed (review_r4_tracking).
   * - R5
     - Suppressing a replacement also removed the PFD's ring edge, so UP stayed on for a whole reference cycle.
     - serious
     - Suppress blocks only the mux window, and the PFD is armed by the counter pulse and cleared after it.
     - ``make review-r5`` (benches/loop.py --suppress-at 36) at tt on the schematic: vctrl moved by 0.98 mV across the suppressed cycle, against a 5.52 mV correction on the phase step's edge, so the suppressed cycle stays within one normal correction. The run holds 17 of its last 20 cycles, because the suppressed cycle and the two after it, which settle from the ring's free-running error, are not held. ``make logic`` keeps lock through calibration in the model (the cold-start cases). Passes at tt.
   * - R6
     - held_cycles treated the standing PFD error of a trimmed loop as loss of lock.
     - serious
     - A held cycle's PFD error lies within 5 ps of its mean over the stretch, counted over the last 20 cycles that start at least 5 after the step.
     - tests/test_measure.py: a 12 ps standing error with 0.5 ps of ripple is held for all 20 cycles, one 6 ps excursion drops one cycle, and garbled input fails. These pass. ``make review-r6`` (benches/loop.py --trim 20) at tt on the schematic holds 20 of 20 cycles, with a standing PFD error of −26 ps and a 3 ps ripple. Passes.
   * - R7
     - Stored codes go stale with temperature, so a ratio change misses the window.
     - serious
     - Preset tracking while locked, a 7-bit ladder, and wide bands.
     - ``make logic``: case temp_ramp ramps the model from −40 to 125 °C with ratio changes both ways and relocks each time, and case stale_codes relocks through the alignment time-out. Both pass on the model with tt parameters. The ring bench's drift of each band over temperature is not built yet.
   * - R8
     - Beta-multiplier tails make the CML swing vary 2.4 to 1 over temperature.
     - serious
     - A replica rppd load and error amplifier set every CML tail.
     - benches/ring.py at tt on the schematic: least swing 304 mV a side and least HBT Vce 0.505 V in the ring, with I·R of 350 mV from bias_beta. benches/out_buf.py at tt: least swing 433 mV a side into 150 fF and least Vce 0.818 V. Met at tt. The other corners and the crossings are not run yet.
   * - R9
     - The one-thread transistor loop may not fit its time.
     - moderate
     - About 60 cycles, vctrl preset, and the time a step measured on the first full-core netlist.
     - benches/loop.py at tt on the schematic: 89,230 steps (595 ns, with a 160 ns warm-up) in 2,195 to 2,269 s with up to nine runs sharing the machine (24.6 to 25.4 ms a step), on one thread. The first loop took 80,240 steps in 1,869 s in its sign-off run. That is 37 to 42 minutes a corner, over 30, so the specification's two-run form must stand in: the settling run on the behavioural ring and dividers of spice/behavioural fitted to the ring and divider benches, then ten reference cycles on transistors started in lock. The two-run form is built and runs at ss and ff in sign-off; at tt the whole loop stands (loop_two_run is listed).
   * - R10
     - The phase-step comparison can't see the loop gain.
     - moderate
     - Compare from the second cycle after the step, as a share of the model's second-cycle error.
     - Planted fault halving the model's pump current. Not built yet, because the model is not built.
   * - R11
     - The searches lacked resolution and an out-of-range exit.
     - moderate
     - 512 reference cycles a comparison, and cal_fail at an end code.
     - ``make logic``: case preset_error lands a 1.2 % preset error within 0.25 %, and case too_slow raises cal_fail and holds the loop. Both pass on the model with tt parameters.

Second review
-------------

The cases below were found later by reading the plan and the specification. Each was worked against the design as it now stands. Where the part is not built yet, the rule is written into its description in the block document and the case stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Disposition
     - Test or run, and its state
   * - 1
     - The counter pulse reaches the full-rate flops through the divider, the converter and the counter, a path that can vary by a whole ring period over corners, so the window can jump by one ring cycle.
     - Fixed. sel_gen retimes the counter pulse in a CML flop clocked by the ilfd output, one divided period after the counter's own clock edge, and one synchronising flop feeds every delay tap.
     - The sel_gen bench at tt shows exact one-cycle delay steps with the divider output 0, 100, 200 and 250 ps after the ring clock. Setup and hold at both flops at every corner and ratio are not run yet (pending row review_counter_retime).
   * - 2
     - Bands of plus or minus 4 % can leave the target 2 % from a band's centre, and 3 % of rppd drift from −40 to 125 °C then runs vctrl to its end.
     - Still open. The ring bench at tt gives plus or minus 4.9 % a band, short of the plus or minus 6 % this case needs.
     - Ring bench at tt. The check that a band chosen at one temperature extreme reaches its target at the other is not built (pending row review_band_span).
   * - 3
     - in_window made from a half-period pulse in CMOS shrinks or vanishes at the slow corner, so alignment never finishes.
     - Fixed. A CML flop clocked by the CML reference samples the mux window, and only the held result is converted to CMOS.
     - The sel_gen bench at tt finds the in_window decision 8 ps before the window opens and 1 ps before it closes. Both thresholds at every corner are not run yet (pending row review_in_window_corners).
   * - 4
     - Window alignment that moves the window whole periods at once can alternate for ever between two positions around a reference 167 ps from the window centre.
     - Not built yet. The controller's description requires the mux to stay active and a wait of three reference cycles after each move.
     - Model sweep of the starting phase over a ring period, not built (pending row review_alignment).
   * - 5
     - Enabling after a temperature change leaves stored codes 1 to 3 % off, alignment never succeeds and no flag rises.
     - Not built yet. The controller's description requires an alignment time-out that reruns the searches and raises cal_fail when they fail.
     - Stale-code case of the logic bench, not built (pending row review_stale_codes).
   * - 6
     - Injecting 3 % beyond only one side at each tuning extreme misses the margin to the other edge of the lock range, which moves with vctrl.
     - Fixed in the divider bench. At each tuning extreme, with vctrl held there, it injects both above and below the ring's frequency and reports the smaller margin.
     - benches/divider.py at tt on the schematic: the least margin is 4.5 %, below the ring frequency at band 0 and vctrl 1.8 V. The mismatch run is not built (divider_margin_mismatch is listed).

Review of the first transistor loop
-----------------------------------

The first transistor loop at tt was read as netlists and run logs, and a further case was worked through the changed plan. The fixes below are in the design. The PFD gain bench is ``make review-r12`` (benches/pfd_gain.py), and the loop runs are ``make loop``, ``make review-r5`` and ``make review-r6`` (benches/loop.py), all at tt on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R12
     - The PFD's ring edge was taken after the mux and followed the reference, so the loop could not see its error.
     - serious
     - tap_buf buffers stage 3, the mux's ring input. The gate latch L4 and the window latch H3 are clocked by followers straight from stage 3, so the gate starts on the ring edge that the mux rejects.
     - ``make review-r12`` at tt: with the pump held, two presets whose free-running errors differ by 40.1, 32.0 and 32.9 ps at N = 30, 27 and 24 changed the PFD error by 1.063, 1.044 and 1.033 of that (run with the R22 window). Passes at tt. Not run at ss and ff, which have no codes yet (review_r12_corners).
   * - R13
     - The raw counter pulse armed the PFD and ended 460 ps before the compared edges.
     - serious
     - arm is the OR of L0, H0, L3 and L5 of the same chain, converted to CMOS in sel_gen.
     - ``make review-r12`` at tt: arm rises 213, 255 and 312 ps more than one ring period before the earlier compared edge at N = 30, 27 and 24. Passes.
   * - R14
     - held_cycles counted a loop whose pump never fired.
     - serious
     - A held cycle needs an UP and a DN pulse, and the loop starts at least 50 ps a cycle off so the bandwidth rows prove the correction.
     - tests/test_measure.py: no pump pulses gives 0 held, a one-sided pulse drops its cycle, a constant error gives no K. These pass. The loop bench withholds bandwidth_mhz when the start lies under 50 ps off.
   * - R15
     - The PFD's two paths did not match, so the gate landed 67 ps after the ring's edge.
     - serious
     - The reference passes a replica of L4 (200 uA into 1.5 kΩ), clocked by followers of the same current on ref_p/ref_n, a replica of the gate's NOR and an identical converter.
     - ``make review-r12`` at tt: static PFD offset −2.6, −2.3 and −1.2 ps at N = 30, 27 and 24, within ±12 ps. Passes at tt.
   * - R16
     - The first loop drew 38.8 mW against 28 mW.
     - serious
     - Hold each block to its budget line.
     - benches/power.py at tt: 36.0 mW by block, 36.4 mW in the loop. ref_buf, pfd and sampler meet their 2.5 mW line at 2.2 mW. sel_gen draws 11.5 mW against 2.5 mW, and the ring, divider, bias, pump and out_buf lie 10 to 30 % over their lines. Missed and listed (power, power_block_lines).
   * - R17
     - arm could cut the PFD's reset overlap.
     - serious
     - L5 ends arm four ring cycles after the compared edges.
     - ``make review-r12`` at tt: arm falls 564, 679 and 812 ps later than the reset overlap plus one ring period after the later edge at N = 30, 27 and 24. Passes.
   * - R18
     - The two-run form could not give the transistor figures.
     - serious
     - The 20 ps step falls in the second transistor cycle, and each figure names its run.
     - The two-run form runs at ss and ff in sign-off, and the whole loop at tt (loop_two_run is listed). The whole transistor loop takes 44 minutes at tt and 58 at ff on one thread.
   * - R19
     - The held rule rejected a locked, trimmed loop.
     - serious
     - A held cycle needs the PFD to fire and a steady error, with no rule on the mean.
     - ``make review-r6`` (trim +20 codes) at tt: the loop corrects from 68 ps off with K = 0.32, takes the step and holds 20 of 20 cycles. Passes.
   * - R20
     - With the tap at stage 3 the window is centred at one ratio only.
     - moderate
     - The window latches are clocked straight from stage 3, so the window's place against the rejected edge moves with the ratio only by the latch, buffer and NOR delays, not by two stage delays. Since R22 the window's close sits a fixed delay after the rejected edge, which suits the longer ring periods of N = 27 and 24, where the ring's next edge comes later.
     - ``make loop`` at tt, N = 30: the window opens about 80 ps before and closes about 124 ps after the rejected edge. The R1 sweep at N = 27 and 24 is not run yet (review_r1_sweep).
   * - R21
     - A replica flop clocked by the reference never falls.
     - moderate
     - The replica is a latch, transparent while ref_p is high, with arm as its data.
     - ``make review-r12`` at tt: exactly one reference edge at the PFD in every cycle at all three ratios. Passes.
   * - R22
     - The mux window closed while the replaced edge was still settling, so a reference from 5 to 20 ps after the ring edge moved the replaced edge by about a picosecond a picosecond, and the loop alternated. The slow select also delayed the ring's edge before the replaced one by 5 ps. A fixed close cannot serve both sides: it must come about 80 ps after the reference and before the ring's next edge, which reaches the mux about 165 ps after it, so the clean range is about 45 ps wide.
     - serious
     - Two-unit select followers and a 1.5 kΩ NOR give 40 ps window edges, and CML buffers delay the window's open by one stage and its close by three, to about 80 ps before and 124 ps after the rejected edge at N = 30. A close timed from the replaced edge itself would widen the clean range, and is not built.
     - ``make loop`` at tt on the schematic: 20 of 20 cycles held, K = 0.231 (3.67 MHz), period error 13.4 ps with the lock point 10 ps after the ring edge at trim 0. ``make review-r1``: see R1. Met at tt for lock_tran_tt; review_r1_sweep stays listed.

Review of the corners
---------------------

The first loops at tt and ff, and the blocks at ss, were read against the changed plan. The fixes below are in the plan. Where a fix is not in the design yet, its case stands in the pending list with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R23
     - The ring bench loaded each node with a 15 fF stand-in and ran 5.8 % slower than the core at tt, and the one ratio taken at tt mispredicted ff by about 80 ps a cycle.
     - serious
     - One deck for the ring bench, the loop's searches and the model's fit, with every block that loads the ring in the core. No ratio.
     - The loop bench no longer scales by a ratio: in its warm-up, with the pump held, vctrl forced and the window shut, it runs the band search (five comparisons, as search_band makes them) and two secant steps of vctrl on the core's own ring, and the bench makes the choices again from the printed trials and fails where they differ (tests/test_core_search.py). ``make review-r23`` (benches/deck_agreement.py, schematic, run once a corner on the cells of c29966d) holds the whole core with its pump held and the core without its PFD and pump in the loop's band from their start: the loaded ring runs within 0.0004 % of the core at tt, 0.038 % at ss and 0.010 % at ff, so a deck with every loading block meets the 0.5 %. The ring bench's 15 fF deck runs 6.7 % under the core in band 5 at tt. The search's trials read bands up to 3.2 % under the held core, because the ring and the ilfd keep one of two locked states after a band change (2.0 % apart at tt on the loaded deck), and fast-switched bank capacitors kept their channel charge (0.3 %, now cut to about 0.1 % by gate resistors in osc_bank). ngspice finds no operating point for the loaded deck and its start from zero costs about 300 s a run, so the ring bench and the block fit keep their stand-in deck (doc/failures.md). Open (ring_deck_agreement, step_agreement).
   * - R24
     - The loop's start depended on how the bias starts, and ngspice found no operating point at ff.
     - serious
     - bias_beta's output limited to about twice the unit bias, and the loop's warm-up timed from the ring's start.
     - benches/bias.py: the limit (a pMOS in the output device's source, with a matched drop in the amplifier's mirror) moves the settled unit tail and I·R by at most 0.11 % at tt, ss and ff, and cuts the start-up overshoot from 84 to 29 % at tt and from 148 to 57 % at ff, but some ring, sampler and out_buf points still find no operating point (a NaN in an HBT's self-heating on the first Newton step). The ring bench now takes, as its third start, the bias's own point as ``.ic`` with 1 GΩ shunts, as the divider bench does, and every ring point at tt, ss and ff then starts (benches/ring.py, schematic, without the limit). A loop warm-up timed from the ring's start, 90 ns after clk_out first swings, lost reference edges at the PFD in four tt runs, with and without the limit, so neither is in the design. Open (bias_limit, crossings).
   * - R25
     - The ring can't reach 3.0 GHz at ss or 2.4 GHz at ff at the ladder midpoint.
     - serious
     - A fifth band bit, small lv bank switches and a small cross-coupled share at the fast end.
     - Third ring attempt: band_low, band_high and band_overlap held at every corner on the loaded deck, with band 0 at 3.22 GHz at ss against 3.45 GHz, but the loop at tt failed, so the cells are unchanged. Open (ring_headroom).
   * - R26
     - The PFD loses its gain at ss.
     - serious
     - Flops that take arm as their data and clear themselves.
     - Built: the PFD's flops take arm as their data, their own AND clears them through the reset delay, and a pulse as long as that delay after arm falls clears a lone edge's flop. The pump bench (benches/pump.py on the cells of this change, schematic) gives 212.2, 205.7 and 249.2 uV of vctrl a picosecond at tt, ss and ff (0.343, 0.371 and 0.359 fC/ps), ref_first right at every corner, reset overlaps of 517, 734 and 378 ps and static offsets of 9.73, 2.20 and 9.73 ps. The tt and ff loops in two runs hold 20 of 20 cycles with it (make loop-two-run). ``make review-r12`` now takes each corner's codes from the core's own searches (review_r12_corners while its corners are not all run).
   * - R27
     - The pump has a dead zone at ss.
     - serious
     - Pump switches that answer a pulse as short as the reset overlap.
     - Not built (pump_corners).
   * - R28
     - The loop gain moves by about two between tt and ff.
     - serious
     - The two upper band bits step the pump current.
     - Not built (bandwidth).
   * - R29
     - Power stands at 39.1 mW.
     - serious
     - sel_gen at the divided rate, the ilfd scaled by impedance, out_buf sized to its swing.
     - The ilfd is now a time-scaled copy of the ring stage: tails a third of the stage's width on vbm and vbx, three ring loads in series, one bank a node pair and 7 fF fixed capacitors. benches/divider.py at tt on the schematic: ilfd 1.84 mW and tap_buf 1.17 mW, under their 2.0 and 1.3 mW lines. sel_gen and out_buf are unchanged. Open (power, power_block_lines).
   * - R30
     - An early reference stops the ring.
     - serious
     - A window that opens only once the previous edge has passed stage 2.
     - Not built (review_r1_sweep).
   * - R31
     - The sel_gen and bias lines can't carry what they must.
     - serious
     - New budget lines, sel_gen at the divided rate.
     - Not built (power_block_lines).
   * - R32
     - The window reaches less far on its early side than the code tolerance.
     - serious
     - The preset search aims 0.25 % fast.
     - Not built (review_r1_sweep).
   * - R33
     - Equal ladder steps do not move every ratio alike.
     - serious
     - osc_tail keeps the fractional slope within ±25 %.
     - ``make ring-sweep`` (benches/ring.py, five vctrl points, schematic): the fractional slope departs from its mean by 33.5 and 33.8 % in bands 0 and 8 at tt, 31.6 and 31.0 % at ss, and 27.7 and 23.2 % at ff; K_v at the search point runs 0.279 to 0.343 GHz/V over the bands at tt, 0.194 to 0.213 at ss and 0.307 to 0.534 at ff. The third ring attempt gave 30 to 34 % at tt. The ring bench's temperature check (bands 0, 8 and 15 at −40 and 125 °C) gives a least margin of −6.29 % at tt, −5.57 % at ss and −7.41 % at ff (sign-off run of c29966d, schematic), where no band picked at one temperature may miss its target at the other. Open (review_band_span).
   * - R34
     - The static offset leaves out the pump's mismatch times the reset overlap.
     - serious
     - Reset overlap near 300 ps and UP and DN within 1 %.
     - Not built (pump_corners).
   * - R35
     - A 4-bit binary bank steps too unevenly for ±6 % a band.
     - serious
     - Five band bits through ports, codes, banks, searches, model and logic.
     - Built with the third ring attempt and kept out of the product with it. Open (ring_headroom).
   * - R36
     - Decks with the counter and the flop chain have no operating point.
     - moderate
     - A counter reset held while enable is low.
     - tspc_div has a reset input that holds every flop, carried to the core as div_reset. benches/divider.py at tt, ss and ff: the counter holds while reset is high, counts 10 after release, and the counter alone finds its operating point in 9 of 9 cases against 4 of 9 before. sel_gen's flops have no reset yet, and the controller does not drive div_reset yet (the loop bench ties it low). Open (loop_operating_point).
   * - R37
     - K varies too much within one pump-current group.
     - moderate
     - A near-constant tuning slope and a current for each group.
     - Not built (bandwidth).
   * - R38
     - The loop gain and the step comparison were read from a settling that had not ended.
     - serious
     - K fitted against the held error over the cycles after the first two, failing where the fit's own settled error lies more than 2 ps from the held one. The step comparison runs the model from the same start and compares from the step on, each run less its own held error.
     - tests/test_measure.py and tests/test_loop_step.py: a geometric settle behind two wild start cycles gives its K, a fit 3 ps from the held error fails, and a settle with a step against the same model gives under 5 % (at K = 0.25 with 0.2 ps of alternation it gives 5.3 %, an expected failure). In the sign-off run of 802fbf1 (schematic, searches on the core) the tt loop settles from 69 ps a cycle off and holds 20 of 20 cycles at −7.9 ps, but its fit gives K = 0.288 with its own settled error at −16.3 ps, 8.4 ps from the held error, so it gives no bandwidth, and the ff loop's fit gives K = 0.075 and fails the same test; at ff the step comparison gives 94.2 %; the earlier sign-off run gave K = 0.127 with its own settled error 22 ps from the held −3.6 ps. The model's step_20ps now starts from the run's band and free-running error with the controller's outputs held, and takes the step on the same edge (tb/nipsy_tb.sv); from the tt run's start it settles with K of about 0.13 and still moves 0.93 ps over its last 8 edges, so its check fails and step_agreement has no figure. Open (bandwidth_tt, step_agreement).
   * - R39
     - The loop does not settle with one K.
     - serious
     - A charge linear in the error over ±50 ps and a fast vctrl path.
     - The loop bench prints the ring's own error between replacements beside the PFD's every cycle, and K from vctrl's response to the step. In the sign-off run of 802fbf1 the tt error overshoots from +60 ps to −20 ps by cycle 9 while vctrl keeps rising for five cycles after the error changes sign, the ring's own error fits K = 0.651, and vctrl's correction of the step gives K = 0.313 at tt and 0.453 at ff; in the earlier sign-off run the cycle ratio ran about 0.9 at 50 to 100 ps and 0.8 near 10 ps, and the step gave K = 0.284. The ring bench now times the frequency's response to a 0.2 V vctrl step in band 8: 2.20 ns at tt, 2.89 ns at ss and 1.62 ns at ff (stand-in deck, schematic), against the 1 ns aimed at (sign-off run of c29966d). Open (bandwidth_tt, vctrl_path_speed).
   * - R40
     - At ff the replaced cycle is 31 ps long while the PFD reads 6.5 ps.
     - serious
     - The reference reaches the mux's reference pair with the ring's own swing, level and edge rate.
     - The loop bench prints the PFD's error less the ring's own over the held cycles. In the sign-off run of 802fbf1 the PFD reads 1.60 ps above the ring's own error over the held cycles at tt and 23.9 ps above it at ff, where the period error is 31.81 ps. Not built (period_error).

Review of the ring, divider and loop start
------------------------------------------

The band switches behind gate resistors, the loaded ring against the whole core (``make review-r23``) and the divider bench's start from the bias's own point were read as netlists, failure notes and the pending list. The faults below lie between the ring, the divider and the loop's start, and each fix is in the plan. Where a fix is not in the design yet, the last column names the check that will cover it and its row in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R41
     - The injectors' gates sit on tap_buf's collectors, which reach stage 3 through the pair's base-collector capacitance alone. The ring ran 2.0 % apart at tt with the ilfd locked in one state or the other, a band search that steps codes within one run timed band 5 at tt 2.1 % and band 0 at ss 3.2 % under the core held in that band, and the injectors, half on at tap_buf's balanced common mode, moved the ilfd's rate by 8 to 15 %.
     - serious
     - tap_buf gets a cascode, which leaves two junctions between the divider's nodes and the ring. The injectors' gate level is set for the ilfd's tracking instead of at tap_buf's balanced common mode.
     - Built, and the cause was elsewhere. With tap_buf cascoded, ``make review-r23`` at tt still timed the core stepped through 8, 4, 6, 7 and 6 1.78 % under band 6 held from its start. The band switches left their capacitors' plates floating, and a run started from zero charges an off plate to about 1.6 V through its capacitor, where a plate left by a band change sits at 0 V, which ran the ring 1.5 % faster (doc/failures.md). Each plate now returns to vss through 25 kΩ in osc_bank. ``make review-r23`` at ff (schematic) then gives a band step of −0.0014 % through 8, 12, 10, 11 and 11 and the search's trials within 0.021 % of the core held in each band. The divider's lock margin stays at 7.50 % at tt (divider --signoff), and its tracking is printed at every corner (review_r4_tracking, which stays open with R51). The injectors' gate levels are unchanged, vcc and 350 mV under it, because the level that centres the lock range needs R51's measure, which is not built (review_r51_lock_centre).
   * - R42
     - One transistor loop run took 2,769 to 3,624 s at tt and from 3,506 s to beyond the bench's 75-minute limit at ff for about 89,000 steps, and the whole CI run took 58 to 60 minutes on 8 cores. The result is decided by the 160 ns warm-up and its search history, and the bias limit, the PFD with its own clear and each ring attempt broke the tt loop through its start rather than its lock.
     - serious
     - At every corner sign-off runs the specification's two-run form, a transistor run of the core's searches and about twelve cycles started in lock with the 20 ps step in the second cycle, and a settling run on the behavioural blocks of R50 fitted to the core's search timings. ``make loop`` keeps the whole transistor loop outside sign-off.
     - Covered by benches/loop.py in its two-run form (transistor run and settling run), which must finish each corner within 30 minutes on one thread. The transistor run must show N edges in every cycle and a first correction of the right sign, and the settling run must hold 20 cycles from at least 50 ps a cycle off. In the sign-off run of d49da50 (schematic) the settling run holds 20 of 20 at tt and ff and sign-off runs the two runs at every corner; the loop bench took 1,711 s at tt, under 30 minutes, and 2,117 s at ff, over them (2,457 s and 2,927 s in the sign-off run of 5b690a6), because the settling run starts only after the transistor run's searches and the transistor run's steps are all at its largest step. Open at ff (loop_two_run).
   * - R43
     - With the bank's on-to-off ratio near 7, 3.45 GHz at ss allows about 21 least units while 2.33 GHz at ff needs about 23. The third ring attempt's five-bit ring meets every band row at every corner, with 1.274 to 3.401 GHz at ss, 1.663 to 5.686 GHz at ff and at least 8.68 % overlap, but reaches only 3.22 GHz at ss at the ladder midpoint.
     - serious
     - The five-bit ring goes into the cells with the two-run loop, because it meets every row of the specification. The 3.45 GHz aim at the ladder midpoint stays open with its three attempts.
     - Not built. The ring bench rows band_low, band_high and band_overlap at tt, ss and ff will cover it, and ring_headroom stays listed with its best figure (ring_headroom, five_band_bits).
   * - R44
     - The planted open band switch is aimed at lock_model, which already fails at ss and ff without the patch because no band reaches the target at the ladder midpoint. The fault therefore stays listed, and the band bank's failure mode goes unguarded.
     - serious
     - The model is made to lock at every corner on the fitted bands of the five-bit ring. The fault's row is then met without the patch and fails with it.
     - Not built. lock_model, lock_time_start and lock_time_ratio_change met at tt, ss and ff, with the fault caught, will cover it (nipsy:faults:band_switch_open).
   * - R45
     - The plan allowed 12 % for the drawn block's wiring, but extracted rings have run at 0.45 to 0.8 of their bare schematics. At 0.8 the five-bit ring's 3.401 GHz at ss falls to 2.72 GHz, and band_high, met on the schematic, fails on the drawn block.
     - serious
     - The wire estimates on the ring's nodes come from the drawn block's floor plan, as each node's length and layer times the kit's capacitance per micron. Where the drawn wiring exceeds them, the bank's fixed capacitance gives it back, and the loop is designed from the gain measured on the extracted ring.
     - Not built. The ring bench will print band_high at ss with the floor plan's wire estimates, and the extracted ring must keep every band row that the schematic meets (drawn_oscillator).

Review of the plan for the two-run loop
---------------------------------------

The specification, the plan as changed for the two-run loop, R1 to R45, the pending list and the failure notes were read again, and the cases below were worked by hand. Each finding was checked against the numbers it cites, and the plan was fixed. R51 came from a separate run of the ilfd's lock range at tt, kept apart from the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R46
     - A start within 0.15 % of lock is 15 ps a cycle, and at K = 0.25 it still leaves 8.4 ps in the third cycle against the step's 5 ps answer, so K read from the next error can lie anywhere from −0.17 to 0.67. vctrl's lag of 2.20, 2.89 and 1.62 ns passes on only 0.78, 0.72 and 0.84 of a correction, which reads K 16 to 28 % low even from a clean start, and at K = 0.15 the 3.2 ps left in cycle 12 turns 1 ps of static error into a 4.2 ps period error.
     - serious
     - Each cycle's vctrl move is fitted against its PFD error over the twelve cycles, and the slope times the core's ring slope gives K. The error at zero charge, plus the ring's own error less the PFD's, gives the settled period error and the spur, and the clk_out figure of the last cycles is printed beside it.
     - Covered by benches/loop.py in its two-run form (transistor run and settling run) and by tests/test_correction_fit.py. Its unit sequences start ±15 ps off with K of 0.15, 0.25 and 0.45, a 2.9 ns vctrl lag, the step in cycle 2 and 1 ps of static error, and the fit must give K within 5 % and the period error within 0.3 ps, which they do, also with a quarter of each charge arriving a cycle late. In the sign-off run of 3312786 the transistor run gives K = 0.469 at tt and 0.684 at ff, but its zero-charge point lies about 10 ps from where the whole loop holds, because a current into vctrl still settles 400 ns after power-up. Open (period_error).
   * - R47
     - On the loaded deck 48 points took 30 CPU-minutes a corner. Thirty-two bands at five vctrl points make 160 points, about 100 CPU-minutes a corner and 300 over three corners, before the loop's 17 to 27 minutes a corner and the divider's doubled points.
     - serious
     - Sign-off runs on the loaded deck only the points that the rows read, which are the top of band 0 at ss, the bottom of band 31 at ff, both ladder ends of the bands that cover 2.33 to 3.09 GHz and five points in the loop's band. The full sweep is a make target with recorded results, and the README keeps each bench's CPU-minutes, which must sum to under 200.
     - The README gives each bench's wall and CPU time in the sign-off run of d49da50, 157.9 CPU-minutes and 36.8 minutes of wall time in all (192.5 and 50.3 in that of 5b690a6), under 200 CPU-minutes. The ring bench's sign-off reads only the ladder ends, and its other figures moved to ``make ring``.
   * - R48
     - The ring bench's temperature check moves band 0 9 to 10 % slower from −40 to 125 °C and band 15 about 9 % faster (least margins −6.29, −5.57 and −7.41 %), against the 3 % that the bands were sized for. A cold start at ss that warms up needs +9.5 % from vctrl where a band gives about 6 %, so the tracking search ends at an end code and cal_fail holds a loop that was running.
     - serious
     - While tracking, a preset within two ladder steps of either ladder end makes the controller hold the pump, step the band one code toward the drift, rerun the preset search and alignment, and shift the stored codes of every ratio, all within the 3 us of a relock.
     - Not built. A model case ramping from −40 to 125 °C and back at ss and ff on the measured drift will cover it, with no cal_fail and every band step and ratio change relocking within 3 us, together with the five-bit ring's temperature check at each corner (review_band_span).
   * - R49
     - With stage 3's high level near vcc, tap_buf's emitters sit one Vbe below it, while the swing and two Vce of 0.4 V need 1.1 V. Vbe is about 0.95 V cold and 0.75 V hot, which leaves the pair and the cascode 0.45 V when hot, where both saturate and a forward-biased cascode junction reopens the path that R41 closes.
     - serious
     - A follower pair ahead of the cascoded pair gives two Vbe of headroom, and its current is counted in tap_buf's 1.3 mW line. The replica tap buffer on the reference path uses the same circuit, because the static PFD offset already takes −10 ps of its ±12 ps.
     - Built: tap_buf's follower pair drives a cascoded pair whose bases sit 175 mV under vcc, four units in all, 1.14 mW at tt (benches/divider.py). The ring bench drives a copy of tap_buf from stage 3 through ideal buffers and prints its least Vce: 0.612, 0.515 and 0.673 V at tt, ss and ff (benches/ring.py --signoff, schematic), each in Q1 at band 0 and 0.6 V; ``make crossings`` prints it at the four crossing cases, which were not run for this change. Neither PFD path passes a tap buffer, because sel_gen's followers take both compared edges, so the reference path has no replica of tap_buf to change.
   * - R50
     - The specification allows only the oscillator and dividers to be behavioural, but the plan also made sel_gen behavioural. On transistors the gain at 40 to 80 ps of error was half that at 4 to 6 ps, the PFD's reading alternated by ±10 ps above 40 ps and the clean replacement range is about 45 ps wide, whereas a behavioural window and gate started 50 ps off fits about 4 MHz against the transistors' 1.9 MHz and cannot fail as the tt loop did.
     - serious
     - Only the ring with its mux, the ilfd and the counter are behavioural, and tap_buf, cml2cmos, sel_gen, PFD, pump, ref_buf and bias stay on transistors. The behavioural ring is fitted at each corner to the core's search trials, to vctrl's time constant and to the mux's replaced-edge curve from a short reference sweep.
     - Covered by benches/loop.py in its two-run form (transistor run and settling run) and by tests/test_settling_fit.py for the fit of the behavioural ring. K from the settling and from a +20 ps and a −20 ps step must agree within 20 % at every corner (R39), and the short reference sweep that feeds the fit is run at each corner. The reference sweep runs at each corner inside the loop bench (benches/replacement.py, tests/test_replacement.py) and fits the mux's lag split and input skew, which give a replaced-edge curve of slope 0.043 and 2.70 ps at zero offset at tt against the core's 0.070 and 2.68 ps. With the held start of R52 the settling fit passes its 2 ps test at tt and ff, and K from the settling and both steps lies within 10 % at both corners (0.279, 0.254 and 0.261 at tt, 0.438, 0.418 and 0.425 at ff, sign-off runs of ee9ae1b and b5a0427, schematic); sel_retime, behavioural in the settling run, keeps its tt timing at every corner (loop_two_run).
   * - R51
     - The injectors pull the ilfd's lock range several per cent away from three times its free-running rate. An ilfd held within 1 % of a third of the ring's rate (R4) then keeps much less margin on one side than on the other, and review_r4_tracking judges the wrong quantity.
     - moderate
     - The ilfd's free-running rate aims at the rate that centres its lock range on the ring's band, measured from both edges of the lock range at each band end.
     - Not built. The divider bench will search both edges beyond its present 7.5 % end and print the lock range's centre against the ring's rate at every corner, and review_r4_tracking will be judged against that centre (review_r4_tracking).

Review of three landings on the loop in two runs
------------------------------------------------

Three landings were read as netlists, decks, cycle tables and failure notes, and a clean clone of 358ac9c was run through ``.ci/run`` with an empty HOME. The findings below lie between the pump's start, the loop's two runs and the model, and between the controller's relocks, the stored codes and the sign-off's CPU budget. The figures under the tests come from the schematic, the loop's from the sign-off runs of ee9ae1b and b5a0427 and the pump's from the pump bench on the cells of ee9ae1b.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R52
     - The trim DAC's sink gate line settled about 320 ns after power-up and put up to 686 nA into vctrl meanwhile. The settling run, released after 80 ns, settled toward a moving target (K = 0.064 with its own settled error 298 ps from the held −8.00 ps at tt), and the transistor run's zero-charge point lay about 10 ps from where the whole loop holds.
     - serious
     - The controller holds the pump for 64 reference cycles after enable. Both loop runs and the drift bench pull every node of bias_beta and the held pump onto their operating point from a .op of the two cells at that corner, run inside the same script, and let go 2 ns after power-up.
     - ``benches/pump.py --drift`` from the held point gives at most 11.8, 13.4 and 9.0 nA into vctrl at tt, ss and ff from 5 ns after the pump's release, against 20 nA; the release puts 0.6 to 2.7 fC into vctrl in its first 5 ns. At tt the settling fit gives K = 0.279 with its own settled error 0.73 ps from the held −8.23 ps, inside its 2 ps test, and the transistor run's zero-charge error is −8.44 ps. ``make logic`` checks the 64-cycle hold at the cold start, at every start from stored codes and through a ratio change during the hold. At ff the settling fit gives K = 0.438 with its own settled error 1.21 ps from the held −6.93 ps, and the transistor run's zero-charge error is −8.98 ps.
   * - R53
     - Four readings of one loop gain disagreed by a factor of 3.6 at tt (the model about 0.13, the two steps 0.216 and 0.222, the transistor fit 0.469), because the transistor fit read the step against a drifting zero-charge point and the model ran on the stand-in deck's band table.
     - serious
     - The loop bench prints the charge readings side by side (the transistor fit, the model, both steps) with the product of the pump bench's vctrl move a picosecond and the core's ring slope, and gives step_error_pct only where they lie within 20 % of each other. The model runs on the core's fitted ring curve in the loop bench.
     - At tt the transistor fit gives 0.258, the +20 and −20 ps steps 0.254 and 0.261, the model 0.260 and the blocks' product 0.259, 2.6 % apart; at ff 0.413, 0.418, 0.425, 0.430 and 0.428, 3.8 % apart (the sign-off run of 9b1051b and make loop-two-run on its tree, which gave the same, schematic). The pump bench had read 25 % low: it biased the pump from 100 uA in one unit diode, below the core's vbn, and its alternating phases left about 6 % of each comparison's charge to the next, opposite reading; it now biases the pump from bias_beta and follows each phase with two zero-phase cycles (210.8 and 252.3 uV a ps at tt and ff, tests/test_pump_measures.py). tests/test_loop_sequence.py reads K within 5 % through the transistor fit from unit sequences with K of 0.15, 0.25 and 0.45, a 2.8 ns lag, a ±15 ps start and 1 ps of static error. Met at tt and ff; ss has no PFD gain (pump_corners), and step_error_pct, now given, is 65.61 % at tt and 22.92 % at ff (step_agreement).
   * - R54
     - The core's replaced edge moves 0.070 ps at tt and 0.424 ps at ff for each picosecond of reference offset, and vctrl passes 0.72 to 0.84 of a correction within its cycle, while the model replaced exactly. At ff a model with exact replacement differs from the transistors' step by 76 to 102 %.
     - serious
     - The model carries the core's replaced-edge curve, the reference sweep's points with straight lines between them, and the share of a correction that reaches the ring within its cycle (lag share), set in the loop bench from that corner's reference sweep and vctrl time constant; one straight slope (carry) stands in only where no sweep is given. The step comparison starts the model at the transistor run's distance from lock. The settling fit is compared with the model's own settling fit.
     - tests/test_loop_sequence.py runs the model with K 0.385, carry 0.275 and lag 0.84 against the same Python sequence (2.58 % edge by edge), and the model without the carry differs by 509 %. The settling fit reads 14 % under the charge at K 0.385, carry 0.275 and lag 0.84, kept as a listed miss in the tests. The model with the tt sweep as its curve follows the same Python sequence within 5 %, and with the sweep's straight slope of 0.068 misses it by more than 5 %; the step comparison of the model's own sequence gives under 5 % and, started from the ring's absolute error, misses (tests/test_loop_sequence.py). In the loop bench one straight slope gave 0.068 at tt, under the sweep's 0.57 for a reference 15 to 35 ps early, and 0.449 at ff, taken from a point where the window's close bends the curve; with the sweep point by point and the start from lock, the step comparison gives 65.61 % at tt (74.1 % with the slope) and 22.92 % at ff (171.7 %), the lag share is 0.723 and 0.758, and the model's settling fit reads 0.198 and 0.214 against the run's 0.279 and 0.438, since the settling run's behavioural mux does not follow a reference later than about 50 ps, where the sweep bends (the sign-off run of 9b1051b and make loop-two-run on its tree, which gave the same, schematic). Open (step_agreement).
   * - R55
     - A band step while tracking reruns the preset search, which takes 36 to 47 us where a relock has 3 us.
     - serious
     - At a band step the controller loads a preset predicted from the two bands' measured rates at cold start, aligns and releases the pump without a search.
     - Not built (review_r55_band_step).
   * - R56
     - The stored presets of the other ratios follow the running ratio's drift rather than their own, so N = 24's preset is 2.6 % stale after a rise from 27 to 85 °C at tt.
     - moderate
     - The model gives each band its measured drift, and the controller shifts each ratio's stored preset by the running preset's change weighted by the two bands' drift.
     - Not built (review_r56_stale_presets).
   * - R57
     - While the pump is held, the trim current flowed through the hold gate into the ladder's tap, so 20 codes moved the held vctrl by 9 to 20 mV, 0.12 to 0.4 % of the rate.
     - moderate
     - While loop_hold is high the trim DAC's output is steered to vdum, which its amplifier holds at vctrl, so the DAC's output sees no voltage step when it is switched back.
     - The pump bench held at trim −32, 0 and +31 keeps vctrl within 0.01 mV of the tap at tt, ss and ff, and moves the held vctrl by at most 0.06 mV from code 0 (13 to 19 mV before). The relock from an end code after tracking is not run on the logic bench yet.
   * - R58
     - The sign-off run overruns 200 CPU-minutes once the ss loop runs whole.
     - serious
     - Every bench has a CPU line in the plan's Budgets, and a bench over its line cuts its sign-off run to what its rows read.
     - Not built (review_r58_cpu_lines).
   * - R59
     - The trim's 18 nA steps reached ±19 ps, while the ring's own error at ff lay 26.65 ps from where the PFD holds.
     - serious
     - The DAC steps about 30 nA, 1 ps at the loop's I_cp, for about ±32 ps, with a cascode that keeps code 0 balanced over vctrl.
     - The pump bench, with the pump biased from bias_beta as in the core, gives 33.5, 32.0 and 35.1 nA a code and reaches −33.9 to +33.2, −35.3 to +34.6 and −33.2 to +32.4 ps at tt, ss and ff (``python3 benches/pump.py`` on the cells of 9b1051b, schematic). The model's step is −0.984 ps a code at tt and −0.970 at ff (``make blocks``), and the logic bench's trim_reach case calibrates a ±27 ps offset to within 2 codes of the ±27.4 codes that cancel it. The loop's calibration at ff is not run by the loop bench.
   * - R60
     - Lock was judged on a stand-in ring 7 % slow, so the ilfd slipping on the ss core went unseen.
     - serious
     - Three series switches in the ilfd's bank, its stages' rail one hv Vgs under vcc so the injectors' overdrive follows their threshold, and lock searched from the core's own ring.
     - ``benches/divider.py --signoff`` at tt, ss and ff, ``--quick`` at the crossings, divider_mc.
   * - R61
     - The counter's reload decode took five gates, too slow at ss for N = 27's 0.9 GHz, so it divided by 8.
     - serious
     - The terminal count is registered one state ahead.
     - benches/counter.spice in sign-off and at the crossings.
