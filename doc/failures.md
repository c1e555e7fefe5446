# Design failures

Each entry is a circuit, model or measurement that did not work at first, with its cause and the fix that was kept.

## Behavioural loop

**XSPICE flip-flops a nanosecond late.** A `d_dff` with only `clk_delay` set still adds its default 1 ns rise and fall delay, so the window enables came three ring cycles late and opened while the reference was high and the ring low. The first PFD errors were over 1 ns. Every digital model now sets 0.1 ps rise and fall delays.

**Behavioural ring 2 % slow.** With a 10 fF state capacitor the whole state charge equalled chgtol, so the truncation check never shortened a step at an edge and the period stuck to the step grid. The state capacitors are now 1 pF and reltol is 1e-6, which leaves 0.005 ps of period scatter.

**Behavioural stage delay 0.5 ps long.** A stage's ramp started only once its smoothly crossing input passed zero. A hard clamp, with each ramp shortened by the lag its driver causes, brought the ring within 0.07 ps a period of its target from 1.0 to 1.4 V.

**Loop gain misread with a standing error.** The ratio of successive PFD errors gave 0.33 at a trim of +20 codes because the standing error was not subtracted. The counted mean is now subtracted first, and the estimate reads 0.251.

**Measurement tests too loose.** The default absolute tolerance of `numpy.allclose` (1e-8) let a swapped PFD sign pass. The tests now use picosecond tolerances, and each planted fault in a copy of the measurement code is caught.

## Ring and bias

**Ring swing short of 300 mV.** The first ring swung 265 to 290 mV a side because switching is incomplete at 3 GHz. I·R was raised to 350 mV and the cross-coupled share runs at about 0.53 to 0.55.

**Tuning far too wide.** With the whole steering current reaching the tail diodes, a band tuned ±22 % at 1.2 GHz/V, because the frequency is very sensitive to the cross-coupled share near one half. Only a fifth of the steer now reaches the diodes and the rest is dumped to vcc, which gives 0.34 GHz/V and ±4.9 %.

**Mux ring path 16 % slower than a stage.** The mux tail sits at 0.82 V under the select pair and carried 4 % less current, and the stacked pair adds delay. The mux tails are now 67 um and 55 um against the stage's 60 um, and the delays match within 0.1 ps.

**Bank switch loss.** The sg13_hv switch is only weakly on at a 1.2 V gate, and its loss cut the high-band swing by about 8 mV. A wider switch and a smaller unit capacitor fixed it, spending range the low end didn't need.

**Ring start from .ic did not converge with ideal tail sources.** With the real blocks it converged at every bench point, and the bench falls back to a 20 ps current kick if it does not.

**Tail gates settle slowly.** Six 60 um gates hang on one unit diode, so vbm and vbx take about 2 ns to settle and the first swing read 5 mV high. The ring bench settles for 2.5 ns. The same pole, about 4 ns with the ilfd tails added, lies in the vctrl path.

**bias_beta ran away to a high-current state.** The diode-connected nMOS sat on the high-impedance side of the core, so the loop gain exceeded one. The diode was moved to the other side.

**Swing error amplifier railed.** Its nMOS inputs at vcc − 0.35 V sat at the edge of triode. npn followers now drop the inputs by one Vbe.

**False low-current state in bias_beta.** The core also settles with only the Vbe resistors conducting (7.5 uA), and it stuck there at vcc at or below 2.4 V and at −40 °C because the start-up sensed that current as running. The start-up now senses the core transistor's Vbe with an npn.

**Swing reference drifted 8 % from 15 to 125 °C.** The PTAT share was too large. Raising the ΔVbe resistor from 5.4 to 9 kΩ holds I·R within ±0.2 %.

**Two schematic pins on one point.** A port landed on a device pin in bias_beta and shorted a node to vcc, and xschem exited with code 10. Every schematic was then checked for coincident pins.

## Sampler and output buffer

**Sampler clock path 408 ps long.** The level-shift divider's 6 kΩ against the gate capacitance delayed the edge by 40 ps, and the CML-to-CMOS pair switched only partly. A speed-up cap_cmim across the upper divider resistor fixed it.

**Sampler CML-to-CMOS stage gave no CMOS clock.** On 1.2 V the 2 um pMOS mirror's diode needed 0.83 V and pushed the pair into triode, so the output swung only 0.32 to 0.42 V. The gates now sit at 0.85 V and the mirror is 3 um wide.

**Sampler trim not monotonic.** A 0.6 um pMOS could not recharge the 70 fF trim node in half a period, so codes 62 and 63 gave less delay than 31. The driver is now 2.5 um. A pMOS switch between the node and a trim capacitor also let go near the inverter threshold, so each capacitor now sits on the node with a grounded nMOS switch on its far plate.

**Trim plates settle slowly.** An opened switch leaves its plate floating, and the first edge after a code change was 17 ps late. The sampler bench holds each code for four edges after six warm-up edges.

**Binary top trim bit too large.** The delay grows faster than the load, so 32 units gave a 3 ps step at 31 to 32. The top bit has 30 units.

**Sampler decision out of the trim's reach on the rising edge.** The decision instant lies 214 to 279 ps after the reference over the trim range, while the replaced rising edge follows the reference by about one stage delay. The sampler is connected crossed, so it decides on the mux output's falling edge half a period later, which lies inside the range at tt for all three ratios.

## Select generator and reference buffer

**No operating point for sel_gen.** Newton, gmin and source stepping all failed with a self-heating NaN, because the symmetric latch chain and the high-gain converters sit at a metastable DC point. The sel_gen and ref_buf benches start a transient from zero with `uic` and DC supplies.

**Ramped supplies with uic gave a NaN at the start of the sel_gen bench.** The stimulus drove HBT bases at 2.5 V while vcc was still low. The bench supplies are DC from t = 0.

**Window 19 ps short.** The single-ended NOR that cuts the window has a moving emitter node, so its two edges were unequal and the window was 148 ps wide. A separate reference tap for the window gate (vcc − 128 mV) brought it to 167 ps. The width moves by about 1.3 ps per mV of that tap.

**Slow CML-to-CMOS converters.** An sg13_hv pMOS mirror into a sink, then an sg13_hv inverter, took 1.2 to 2.2 ns in in_window and 450 ps in ref_buf, and lost the 333 ps gate pulse, because the mirror's diode shut off and its 55 fF node swung rail to rail. Two followers into a thin-oxide nMOS pair with an sg13_lv pMOS mirror on vddl take 130 ps.

**Delay codes 1 and 2 gave the same gate time.** Three flops sampled the asynchronous counter pulse with different setup times. One synchronising flop now feeds every entry point of the delay chain.

**in_window decided 28 ps late.** A CML latch samples its data about one latch delay before its clock crossing, so the in_window flop now takes the window one buffer earlier.

## Bias start-up and the whole-core simulation

**The whole core has no DC operating point.** Newton, gmin and source stepping fail with a self-heating NaN, also with the bias nodes held by `.ic` and with a 1 TΩ shunt on every node. sel_gen and the divider fail alone too. The loop bench starts from zero with `uic` and a 0.5 ns supply ramp, as the chip powers up.

**uic with .ic on bias nodes stopped at the first time point.** The VBIC devices' internal nodes start at zero while their terminals are held at their working voltages. Only the supplies are ramped, and no node is preset.

**bias_beta takes about 80 ns to start into the chip's tail gates, then overshoots.** The beta-multiplier core starts about 28 ns late because its start-up device is weak, and the error amplifier's 18 uA tail slews its compensation capacitor at 0.04 V/ns before the output device can charge vbn. vbn overshoots to 1.20 V at 100 ns before settling near 1.09 V. A 5 um cap_cmim from vcc to the start-up node, a wider release device, a larger core sensing transistor, the amplifier scaled up four times, a 48 um output device into a full-unit diode, and a 7.4 kΩ rppd in series with a 0.87 pF compensation capacitor now bring vbn up in 26 ns at tt (benches/bias.py, schematic). The unit current still overshoots 84 % at tt and 148 % at ff because the amplifier output winds down during slew, and that stays open.

**Current limit on the bias output device slowed the core.** A series pMOS fed from the core's mirror gate added enough capacitance to that gate that vbn reached only 0.29 V at 20 ns. It was left out, and the wind-up needs a limit that does not load the core.

**Swing reference trimmed on a value still moving.** The first trim read 352 mV at 39 ns, but I·R settles to 343 mV by 69 ns while the core gate creeps. The reference resistor is trimmed on the settled value (349.6 mV at tt), and the bench prints both.

**A reference source cannot be moved by alter during a transient.** ngspice ignores an alter of a pulse source's delay between stop and resume. The loop bench makes the reference from a pattern generator whose start is a DC level, which alter does change, and clears the stop condition with `delete all` before resuming.

## PFD and charge pump

**PFD pulses set by the flip-flops.** The dfrbp reset-to-Q delay made the UP and DN overlap 460 to 580 ps. up and dn are now gated with the reset signal.

**Dead zone with a short reset.** Below about 350 ps of overlap the 2.5 V switch path of the pump was not fully on, and the charge stopped following the phase error, with a kink at zero. The reset overlap is 399 ps, and the response is linear through zero.

**Slow level shifter.** An sg13_hv nMOS with a 1.2 V gate gives about 53 uA/um, so shifters with 4 um against 1 um took 0.5 to 1 ns and 0.5 ns pulses moved no charge. The pull-downs are 16 um, driven by x4 inverters.

**UP and DN unequal on one-sided pulses.** One amplifier fed from the dump node, with its Miller capacitor to that node, let one-sided pulses kick the UP bias, and UP read 409 uA against DN 320 uA. An always-on replica node with its own amplifier, a buffer for the dump node, and auxiliary sources that stand in at the dump node fixed it. The auxiliary sources got their own filtered biases after their switching kicked the shared ones by 80 mV.

**rppd in a bias filter that carries no current** gave a singular matrix, then a NaN at the operating point. A long MOS device serves as the filter resistor.

**Floating DN tail.** Break-before-make on one side left the DN tail floating and added 15 fC to each DN pulse. Both sides now make before they break.

**Switch chains at different depths** gave a −29 ps static offset. Both main switches sit behind equal stages, and the DN pMOS is 0.82 of the UP one, which leaves 0.31 ps.

**Trim sink gates slow.** 1 um by 4 um cells gave a 110 ns time constant. The cells are 0.5 um by 3 um.

**Comparator stalled the operating point while held.** Its output is clamped low while loop_hold is high, so above_preset reads 0 then.

## Closed loop

**Ring 7 % fast in the whole core at the ring bench's band.** The ring bench loads each node with a 15 fF stand-in, while the real tap_buf, sampler and out_buf inputs add less, so the core ran at 3.26 GHz where the bench gave 2.97 GHz. The preset band is 7, three bands above the bench's choice.

**Preset vctrl too slow to settle.** The R-2R ladder's 50 kΩ output charges the 2 pF loop capacitor with a 100 ns time constant, so vctrl was still 15 mV short of the preset at 230 ns. The loop bench presets vctrl on both nodes of the capacitor with `.ic`, as the ladder would leave it after the alignment time.

**First reference edge 470 ps before the window.** The bench placed the reference source's edge on the window centre and left out the 177 ps from ref_in to the mux, while the ring was still drifting with the bias. A probe edge during the warm-up now times the reference path, and the bias settles before the window is read.

## Divider chain

**ilfd lock range entirely above its free-running rate.** With the nodes at 1.45 V and 4 to 10 um injectors, the divider locked from +1 % to +7 % of its free-running rate, because the injectors' mean conductance during injection is higher than at the DC midpoint and the injection itself speeds the divider up. 20 um injectors and 1.5 kΩ base resistors widened the range to about −7.5 % to beyond +9 %.

**ilfd rail too low.** A rail of 1.34 V made the lock range symmetric, but the injectors' DC conduction raised the free-running rate by 25 % and spread the tracking. The rail sits at 1.65 V, so the injectors reach threshold only at the injection peak.

**Divider does not track the ring across bands.** With the ring's loads and three times its capacitance, the divider ran 4 to 8 % faster at band 0 than at band 15, because part of the ring's delay at 3.5 GHz does not scale with capacitance and the mux is slower than a stage there. The base resistors bring bands 4 to 15 within about 0.5 %, and band 0 stays 4 to 5 % above band 8. The worst deviation from a third of the ring's rate is 2.9 % against the review's 1 %, and the case stays open.

**Divider rate sensitive to base-node capacitance.** 1 fF of wire on each base node behind 1.5 kΩ moved the rate by −4 %, so the fixed capacitors were retuned from 35 to 31 fF. The base nets must be extracted and the fixed capacitors retuned once the block is drawn.

**Divider operating point.** The TSPC nodes float with the clock high, and the divider deck found no DC solution. Its bench shunts every node with 1 GΩ, starts bias_beta from its own operating point and holds the divided clock low during the operating point.

**Impedance-scaled ilfd with the ring's stand-in load as fixed capacitors.** With each stage at a third of the ring stage's tail width into three ring loads in series, one bank a node pair and 15 fF on each node for the ring bench's tap_buf and out_buf stand-in, the divider ran 17 % slow at band 0 and 12 % slow at band 15 (tt, schematic). An ilfd node carries only about 40 fF at band 0, so 1 fF moves the rate by about 2.5 %. The fixed capacitors are now 7 fF, set at tt, and must be set again once the block is drawn.

**Scaled tails short of a third.** Under the 1.6 V ilfd rail the tails sit at 0.67 V Vds against the ring's 1.52 V and carried 5 % less than a third of the ring stage's current. The rate moved about 1.4 % for each 1 % of tail current, so the tails are 3 % wider than a third (20.6 um).

**Forced start above the new rail.** The deck's .ic of 1.75 V and 1.45 V on n1p and n1n lies above the 1.6 V rail, and the operating point then failed in bias_beta. The .ic was dropped. The ilfd starts from its balanced point and oscillates well within the 8 ns settling time.

**Injector conduction sets much of the free-running rate.** At the clock midpoint the injectors conduct, and removing them slowed the divider by about 23 % at ff, band 15. A 900 Ω rail resistor (rail about 1.84 V, no fixed capacitors) turned them off at the midpoint. Band 15 then ran 10 to 13 % below a third of the ring at every corner, and band 0 spread from −9 % (ff) to +3 % (ss). The 1.26 kΩ rail was kept.

**Tracking across corners.** On the divider bench (schematic) the worst deviation from a third of the ring is 1.53 % at tt, 5.97 % at ss (band 15, below) and 8.47 % at ff (band 15, above), against the 1 % goal. At ss the bank switches are weak, and the ring, at three times the frequency, sees less of the bank's capacitance through them than the divider does. A 1 kΩ rppd between each node and its bank moved ss band 15 from −5.9 % to +2.7 %, but a fixed resistor cannot follow the switches over the corners, and it was not run at ff, where band 15 already runs fast, so it was not kept. At ff the injectors' midpoint conduction is the larger part. The lock range is wide enough that every band keeps at least 7.5 % margin at every corner, and the 1 % tracking stays open.

**Mismatch moves the scaled ilfd's rate by up to 11 %.** Over the 10 mismatch samples at tt (band 0, vctrl 1.8 V, schematic) three times the ilfd's rate lay 4.7 % below to 11.3 % above the ring's, against 1.5 % above without mismatch. Its tails have a third of the ring's area and the rate moves faster than the tail current. With the lock edge searched only to 7.5 % from the ilfd's own rate, the run gave −2.92 to 7.38 %. Searched to 15 %, every sample locks at 12 % or more, and the margin is 5.43 to 14.88 %. The spread itself stays open.

**Divider locked on the stand-in ring, not on the core's.** The divider bench centred its lock tests on the ring bench's deck, whose 15 fF stand-ins run 5 to 7 % under the whole core's own ring at ss, and tried bands 0 and 15 only. In the whole core at ss, with the ring free-running, the ilfd slipped in bands 8 to 15, and on the divider's own deck injected at the core ring's rate it locked at 0.97 of band 8's 2.474 GHz at 1.8 V but not at 1.00. The cause was the bank. The ilfd carried the ring's own bank, so at a third of the ring's rate it saw the whole of each switched capacitor, where the ring saw it only partly through the switch, most of all at ss, where a 1.2 V gate drives the sg13_hv switches weakly. Bands 8 to 15 ran 7 to 10 % under a third of the core's ring there. The ilfd's bank now has each switch three in series (ilfd_bank), so its time constants are three times the ring's. At ss this raised band 8 at 1.8 V by 6.3 % and band 15 by 6.6 to 7.7 %, and band 0, which has no switch on, not at all. The bench now times the whole core's own ring at each site in one run and searches lock from that rate. The mend does not reach the slow crossing cases. At ss_cold and ss_passives_bcs the ilfd still slips on the core's ring at 5 and 4 of 6 sites and runs 9 to 25 % under a third of it (benches/divider.py --quick, schematic), because cold or with fast passives the injectors conduct less at the DC point, and that conduction sets much of the free-running rate.

**Lock range off centre over mismatch.** With the series switches, the ilfd at tt locked from at most 0.85 to about 1.11 times band 0's 3.90 GHz at 1.8 V, and one mismatch sample moved the upper edge to 1.5 to 3 % above its own core ring. The fixed capacitors went from 7 to 6 fF (2.2 to 2.0 um sides), which moves the range up by about 2 % (at most 0.88 to beyond 1.12), and the same sample then locks at 3 % above (divider_mc under signoff sim, seed 1, schematic). The spread itself stays open. With the 6 fF capacitors, sample 10 of the same run fails even 1.5 % above its core ring, and its ilfd runs 12.8 % under the nominal one (three times the free-running rate at band 0 and 1.8 V, 3.400 against 3.901 GHz, the divider's deck with that sample's header, schematic). The same deck with the injectors four times larger in area at the same W/L gives 6.5 % under its own nominal, while tails of four times the area give 12.4 % under their own nominal, and a rail resistor of four times the area gives 13.5 % under the nominal cell (its own nominal was not run). The injectors' mismatch therefore sets most of the spread, because they conduct near threshold at the DC point, and that conduction sets much of the free-running rate. Larger injectors alone slow the ilfd by 22 % and are not in the cell.

**Injectors near threshold on a resistor-dropped rail.** R19 (1.26 kΩ) dropped the ilfd's rail by a fixed I·R, so the injectors' gate drive from tap_buf's level stayed put while their threshold, about 0.95 V with the body effect of a 1.45 V source, moved with temperature, corner and mismatch. At the DC point they conducted in weak inversion, and that conduction set much of the free-running rate. Three times the free-running rate at band 0 and 1.8 V (the divider's deck, schematic, scratch runs outside the tree) was 3.9005 GHz at tt with the injectors and 3.1515 GHz with their gates on vss, 24 % apart, but 2.8033 and 2.6888 GHz at ss_cold, 4 % apart, so the cold ilfd ran 18 % under a third of the core's ring. Over eight mismatch seeds at tt it spread from 12.8 % under to 5.5 % over nominal, and within 2 % with the gates on vss. The stages' rail now comes from an hv nMOS follower with its gate on vcc (M12, 320 um), so it sits one hv Vgs under vcc and the injectors' overdrive follows their own threshold, and the injectors are 3 um wide (7 um before). The output buffer's loads moved to a rail of their own, dropped by R19 (19.8 kΩ) with the buffer's 47 uA as far as the old rail was dropped, because under the follower's rail (1.34 V at ss_cold) cml2cmos's input pair had no headroom and its output stopped. In the same scratch runs the new cell gives 1.008, 1.009, 1.003, 1.046 and 0.984 times the core ring at tt, ss, ff, ss_cold and ss_passives_bcs (0.984, 0.973, 1.031, 0.818 and 0.899 before, the last three from the divider bench on the tree of 2954fb8), and eight seeds at tt spread from 3.4 % under to 2.8 % over nominal. 1.5 um injectors on a 160 um follower tracked as well but locked only within 3 % at ss, so the 3 um injectors were kept. On the divider bench (schematic, 30 ns lock tests) the ilfd then holds lock on the core's own ring at every site at tt, ss, ff, ss_cold and ss_passives_bcs, the least lock margin is 5.25, 3.00 and 7.50 % at tt, ss and ff, and divider_mc gives at least 3.00 % (sample 7, whose ring runs 5 % under nominal). Band 15 at 1.8 V at ss_cold still locks only 1.0 % below the ring, where the ilfd runs 7.8 % fast. There the follower's rail is 1.34 V, the ilfd's tails sit at about 0.4 V Vds and its stages swing about 9 % less than at ss (the divider's deck, band 15 at 1.8 V); whether that sets the cold rate was not run. 7 fF capacitors gave 6.00 and 4.50 % at tt and ss but missed 3 % above band 8 at 0.6 V at ss_passives_bcs and still missed 3 % below band 15 at ss_cold, so 6 fF stays.

**cml2cmos stops at the slow crossings.** With the ilfd locked on the core at ss_cold and ss_passives_bcs, cml2cmos's output does not switch at ss_cold for a divided clock of 0.70 GHz and more (bands 0 and 8) nor at ss_passives_bcs at 1.17 GHz and more, and where it switches its duty reaches 88 and 85 % (benches/divider.py --quick on the cells of fd1246f, schematic). In the free-running deck at ss_cold, band 8 at 1.8 V, the self-biased inverter's input swings 0.42 to 0.76 V and the output stays between 1.05 and 1.14 V. Before the follower rail the ilfd slipped there and the case was never reached. The bench's duty measurement stopped the run on it; a locked test whose output does not switch is now counted, fails the bench outside `--quick`, and stays listed under crossings. cml2cmos is not mended.

**Core ring timed before it settled.** The divider bench's first whole-core runs, started from the held bias and pump, failed their own settled-rate test (the two halves of a site's window within 0.1 %) at tt, ss and ff. The ring drifts for about 70 ns after the held start while vbm, vbx and the ilfd's rail settle (vbm 0.83 V at 8 ns and 0.935 V at 32 ns at tt), and a band step up, which switches capacitance on, keeps a tail of about 5 ns, while a step down settles within 2 ns (divider.py's core deck at tt, ss and ff, schematic). The run now warms up for 80 ns, steps the band code down but once, and settles 30 ns after that step, 6 ns after a step down and 20 ns after the vctrl step. The single-site run of each mismatch sample keeps a 30 ns warm-up, because it makes no step, and passed the test in all 10 samples.

**ff loop stopped at the settling fit.** In the sign-off run of 2954fb8, the first with the ilfd's series-switch bank and 6 fF capacitors, the ff loop bench stopped before its settling run. The fit read vctrl's time constant from the two vctrl trials as 3.76 ns (2.44 ns in the sign-off run of 917bde1), and the parabola through the trials' settled rates bent down at −0.887 GHz/V², so the settling run's aim of 3.0272 GHz lay outside band 11's fitted range. The core's own trials rise almost straight (2.9302, 2.9991 and 3.0397 GHz at 1.0055, 1.1332 and 1.2055 V), and the ilfd held three ring edges in every divided period through both trials (the run's warm-up waveforms, read after the run). The first trial's window starts with the switch back from band 12 to band 11 as well as the vctrl step, and the clock's rate there rises to 3.010 GHz 1 ns after the trial starts before it falls toward 2.924 GHz. Fitted alone on the same waveforms (settling_fit.exponential_settling, run after the sign-off run on its saved warm-up), the first trial gives 5.2 ns and the second 2.28 ns, so the band switch inside the first trial's window sets the shared time constant. Why the band switch weighs more on these cells than on those of 62d0d9b is not found. The fit now takes vctrl's time constant from the second trial alone, a vctrl step with the band unchanged, and fits the first trial's settled rate with it from 2 ns after the trial's start (settling_fit.settled_end). On the saved warm-up this gives 2.28 ns, a curve of 0.533 GHz/V and −0.132 GHz/V², and 3.0272 GHz at 1.182 V. `make loop-two-run` at ff on the cells of fd1246f (schematic) then gives 2.20 ns and 20 of 20 held, and at tt 2.54 ns (2.80 ns with the shared fit) and 20 of 20 held.

## Closed loop, PFD arming

**The PFD is never armed when its edges arrive.** The counter pulse that arms the PFD rises about 1.48 ns and falls about 0.46 ns before the compared edges reach the PFD, because sel_gen cuts the window and the gate from the pulse retimed one divided period later while the PFD takes the pulse itself. With arm low the PFD's flip-flops are held in reset, so the pump never fires. In the transistor loop at tt the replacement alone holds the ring's phase, and the free-running error drifts slowly with vctrl (from 77 ps to −4 ps a cycle over 40 cycles) instead of being corrected. With the trim forced to +20 codes the drift is faster and the error runs away after the phase step. The fix under test arms the PFD with the counter pulse retimed by one divided clock, which spans the compared edges with about 460 ps before and 540 ps after.

**Armed PFD, loop still runs away.** A trial at tt armed the PFD with the counter pulse retimed by one divided clock in a kit flip-flop, which put arm from 400 ps before to 575 ps after the compared edges. The PFD then fired, but vctrl rose by only 0.7 mV net for a 23 ps late ring, against the 4 mV that the pump bench's 177 uV/ps predicts, and within five cycles it fell while the ring was still 33 ps late. The error grew past the window and the loop ran away. The cause lies between the PFD outputs and the ring's frequency and is not found yet, so the arming change is not in the design.


## Compared edges and the correcting loop

**PFD gate 110 ps past the window centre with the tap on stage 3.** With tap_buf moved to stage 3 and the three window buffers kept, the mux window opened 30 ps after the ring edge that the gate latch was clocked by, so the window and the gate no longer met on one edge. The window latch (H3) and the gate latch (L4) are now clocked by followers straight from stage 3, without tap_buf's 32 ps, and the window buffers are gone. In the tt loop the window then opens 84 to 86 ps before and closes 85 to 90 ps after the rejected ring edge at N = 30.

**Replica path 65 ps slower than the gate path.** The first replica latch had 100 uA and 3 kΩ loads, while the gate latch L4 runs at 200 uA into 1.5 kΩ, and its half-unit reference followers also clocked the two in_window latches. The replica latch now copies L4, and both clock followers carry one unit into equal clock-pair current (H3 and L4 against the replica and the two in_window latches). The static PFD offset fell to about −10 ps at tt.

**Arm from H0 alone was too late at the PFD.** The arm converter takes about 330 ps, so an arm cut from H0, L3 and L5 rose only about 50 ps more than one ring period ahead of the compared edges at the PFD. L0 was added to the OR, which moves the rise half a ring period earlier.

**Ring stops when the reference is early.** With the pump held and the ring 40 ps a cycle slow, the reference reached the mux about 57 ps before the ring's own edge. The mux passed it while stage 2 was still answering the ring's previous edge, the 80 ps pulse died in stage 2, and the ring stood still until the reference fell 5 ns later, with the window held open. The loop bench and the PFD gain bench therefore start the ring fast, so the reference arrives after the ring's edge. The early side of the reference sweep is the case that the R1 bench must cover.

**Pump biases settled over a microsecond.** The pump's bias filters were 0.5 um by 10 um MOS devices of about 300 kΩ on 0.5 to 1 pF, so vbnf was still at 0.79 V of its 1.08 V at 280 ns. In the loop the DN current kept rising after the pump was released, and vctrl fell faster every cycle whatever the PFD said. The three filter devices are now 1 um long, which settles them in about 30 ns, and the loop bench warms up for 160 ns. With settled biases a 60 ps DN excess moves vctrl by 10.5 mV a cycle, as the pump's 177 uV/ps predicts.

**Free-running error read during the warm-up was 100 ps off.** The ring's period still moved by 1 % between 90 ns and 130 ns while the bias and the ladder settled, so the error that the loop bench printed from the warm-up did not match the cycles after release. The loop bench now takes the start error from the fitted settling sequence.

**Loop corrects but does not hold.** With the compared edges and the pump mended, the tt loop settles from 89 ps a cycle off with K = 0.21, but the PFD error then alternates between about −33 and +10 ps from cycle to cycle, most of all after the 20 ps step, so no cycle is held. The ring's period stays constant while its N-th edge alternates, so the alternation lies in the replacement and not in vctrl. With the trim at +20 codes the lock point moves 15 to 20 ps further from the ring edge and the loop holds.

**Window closed on the replaced edge (R22).** A sweep of the reference against the ring edge with the pump held (the scratch form of benches/mux_sweep.py, tt, N = 30) showed the cause. The select lines were one-unit followers behind a 3 kΩ NOR, so the window's edges took about 130 ps, and the window began to close 35 ps after the rejected edge. A reference arriving after the ring edge had driven the mux output only partway when the select pair began to hand the current back to the ring pair. The cross-coupled pair then held the output until the window had closed, so the replaced edge came at the close and not at the reference plus the mux delay. Between 5 and 20 ps after the ring edge, the replaced edge moved by about one picosecond for each picosecond of the reference, which is the slope at which the first-order loop alternates. The slow select also delayed the ring's own edge before the replaced one by 5 ps, because the window opened while that edge was still at the mux. The fix gives the select followers two units and the NOR 1.5 kΩ at two units, which brings the window's edges to about 40 ps, and delays the window's close by three CML buffers and its open by one. The window now closes about 123 ps after the rejected edge, late enough for the reference's edge to settle and early enough for the ring's next edge, which reaches the mux about 165 ps after the reference. In that sweep the replaced edge then lay 55.5 ± 0.2 ps after the reference from 18 to 26 ps, against 54.8 ps for a ring edge through the mux, and the edge before it no longer moved. The window costs 0.8 mA more.

## Power of ref_buf and the sampler

**Cascoded reference driver too slow.** HBT cascodes over hv nMOS switches driven straight from the CMOS reference gave 122 to 150 ps rising edges, because a switch that turns off leaves the cascode's emitter to be charged by the HBT itself. The HBT pair was kept, and its bases are now driven from a resistor divider with a speed-up capacitor, which draws 18 uA in place of two units.

**Scaled converters 48 ps late.** Eighth-unit followers and a one-unit pair put the CML-to-CMOS delay at 172 ps, because the falling follower is limited by its sink and the pair output then crossed the inverter threshold slowly. A follower over a diode-connected npn (one sink for both Vbe drops), a 20 fF capacitor from each input to its pair gate and a skewed 2u/0.5u inverter brought it to 150 ps. A half-unit pair tail gave 208 to 238 ps, so the tail stays at one unit.

**Scaled sampler clock path out of the trim's reach.** With the replica at one unit into 2.98 kΩ, the old 8k/10k divider halved the swing, the pair switched only partly and the threshold moved to 292 ps. A diode level shift on a quarter-unit sink, a 0.7u mirror and a 4u M8 restored a 68 ps trim range. The sharper clock edge then cut the trim step to 0.77 ps, and narrowing M9 to 3u brought it back to 0.88 ps.

**Sampler data path used as the threshold trim.** Weaker data followers moved the threshold where it was wanted, but cut the latch input slope from 7 to under 2.5 mV/ps. The data followers stay at 40 uA with a 13 fF compensating capacitor, and the threshold is set from the clock side. The slope is still 4.3 mV/ps against 7, so the sampler's noise in time is expected to grow by about 1.6 times. That is not measured yet.

## Slow corner start

**The loop at ss stops at its first time point.** With this design the loop bench at ss (125 °C, 2.375 V) ends with "timestep too small, initial timepoint" in bias_beta's core npn, while the design before it starts there. It still stops with supply ramps of 0.5, 1 and 2 ns, gmin of 1e-11, rshunt, a higher timepoint iteration limit, the old pump, the old sampler, ref_buf before its power cut, the replica's dummy emitters tied to vref, the old clock followers, the divider tap back on stage 1, and sel_gen without its replica latch or without its arm converter. A first step of 1 ps in place of the bench's 6.67 ps (the `tran` step argument) starts the ss transient, and trap with that step is the fix to take, once the tt loop has been run again with it, since it moves the tt run's numerics too. Gear with the 6.67 ps step still stops.

## Controller

**Alignment alternated with a three-cycle wait.** The mux clamp pulls the ring a quarter period a cycle, so a one-period move needs four cycles, and one more for the flags to return. With a wait of three cycles a move was judged on a stale sample and pushed the window a whole period off, after which it alternated between two places, and the phase sweep missed at N = 27 for some starting phases. Six samples are now skipped after each move, which also covers 0.25 % of drift.

**Offset calibration ran the trim to −32.** The controller took the sample read two cycles after suppress as the suppressed cycle's, while it arrives a cycle later, so it was reading replaced cycles and raised cal_fail. One pipeline stage was added, and calibration now ends with the ring edge 0.7 ps from the reference at N = 30 in the model.

**Reset test saw every output unknown.** The fault lay in the test. A reset that is low from time 0 gives no negedge, so the asynchronous reset never fired. The test now drives the power-up change from X to 0 itself, and removing trim's reset is caught as one unknown output.

## Suppressed cycle after the window change

**Suppressed cycle stretched the ring.** With the sharper window of R22, `make review-r5` at tt failed. About 1 ns before the suppressed reference edge one ring period grew by about 70 ps, the ring's phase left the window, and the window missed the next three reference edges. Suppress used to hand the window NOR's current from its normal tail to a second tail that held the window closed. The two 2-unit tails have gates that 1 um inverters drive from vbn, so the handover took about 400 ps, and while both tails were half on the select lines sat near zero and the mux split its current. The slow select of the earlier design had hidden this. Suppress now drives a third input of the NOR through a 3 kΩ load and a 1-unit sink that its inverter switches, and the NOR's tail stays on. The same run then moved vctrl by 0.98 mV on the suppressed cycle against a 5.52 mV correction.

## Corners

**Trim polarity against the controller.** The trim DAC at tt adds 18.1 nA to vctrl a code, which moves the lock point 0.49 ps earlier, while the controller stepped the trim as if a code moved it later (`make blocks CORNER=tt`). With the measured sign the offset calibration ran the trim to its end and lock was lost (`make logic`: 54 failed checks). An early sample now steps both trims down, and the trim_range case expects the end that its offset drives the trim to.

**No band reaches 3.0 GHz at ss.** With vctrl at the ladder midpoint, band 0 gives 2.92 GHz in the core at ss (2.76 GHz on the ring bench's deck), so the loop bench's band search finds no band and stops in 23 s. The ring needs more speed at ss, and the drawn ring needs 15 % more.

**Ring headroom, first attempt (not in the cells).** Removing one load at a time from the ring bench's deck at ss, band 0 showed the bank's off-state capacitance (+36 % without it), the wire estimates (+14 %) and the cross-coupled pair's share of the tail as the largest costs. In scratch netlists a 28 % latch share with 12-unit tails, 2.8 um load resistors and lv bank switches gave 3.47 GHz at ss in band 0, 2.39 GHz at ff in band 15 and 4.46 mW at tt, but the ss swing fell to 293 mV and the least Vce to 0.38 V. At ss the swing and Vce leave a window of only 300 to 320 mV, and the swing still moves about 14 % with band and vctrl. A latch share under 40 % dropped the ss swing to 183 to 263 mV, and steering half of the tuning current to the diodes moved the swing by 11 % with vctrl. The cells are unchanged.

**No operating point at −40 °C.** At ff ngspice finds no operating point for the ring bench (singular matrix, or trouble with bias_beta's HBTs) in either of its starts. While ngspice searches, the swing amplifier rails low and M18 drives vbn to about 2 V, about 12 times the unit tail in every CML tail, and the ring's HBTs overflow. bias_beta alone converges at ff by every method, so the circuit's own solution is sound. A pMOS in M18's source, limiting vbn to about twice the unit tail from a diode fed by an 80 kohm rppd, let every ff ring point converge (2.25 to 4.61 GHz, 5.06 % overlap on the ring bench) and moved the tt unit tail by −0.7 %, but it was taken out again. With it alone in the core the transistor loop at tt (benches/loop.py on the schematic) lost the reference edge at the PFD in 11 of 43 cycles, with the first reference edge placed at 170.1 ns in place of 162 ns because the bias starts later, and the loop failed. bias_beta is unchanged, and the limit must come back with a start that the loop's warm-up still places right. The ring bench now has a third start, a kick from the bias's own point as `.ic` with 1 GΩ shunts, as the divider bench starts, and every tt, ss and ff point then runs without the limit (benches/ring.py, schematic): at ff the bands span 2.246 to 4.761 GHz with 7.81 % least overlap.

**Pump inputs left floating in the trim and ladder decks.** The pump bench's trim and ladder decks, and the block fit's trim deck, drove neither UP nor DN. The inputs floated to 0.6 to 0.9 V, which the pump's input gates take as high at ff, so both 300 uA switches conducted once the hold was released and pulled vctrl down to about 0.3 V. The preset comparator then never tripped, and the trim DAC seemed to give 190 nA a code. Every pump deck now holds UP and DN low through kit buffers unless it drives them, and at ff the trim DAC gives 18.1 nA a code (18.4 at tt).

**Pump current read on its turn-on at ss.** The pump current was taken 0.9 to 1.5 ns after each input pulse, but at ss the pump switches on 1.0 ns (UP) and 1.2 ns (DN) after its input, so DN read 185 uA and the mismatch 25 %. The current is now read between 20 and 80 % of each pulse's move in vctrl, and ss reads 274 uA up and 287 uA down.

**Ring headroom, second attempt (not in the cells).** lv bank switches of 0.4 um, larger bank capacitors with larger low bits, a 49 % latch share, 548 ohm loads, 8.6 % more stage current paid for by running osc_tail at half current, and two fifths of the steer to the diodes gave 3.54 GHz at ss in band 0 and 2.29 GHz at ff in band 15, with at least 310 mV swing and 0.41 V Vce at ss, at 5.78 mW at tt (ring bench on the edited schematics). It failed around the ring. At tt the ring bench's band 1 at vctrl 1.8 V and the divider bench's band 15 at 1.8 V found no operating point, the ff overlap fell from 5.4 to 3.1 % as more points needed the kicked start, and ilfd, which shares the tail bias, was not retuned. The loop at tt (benches/loop.py) started 95.6 ps a cycle slow of the reference where the searches on the ring bench expected 29 ps, so the core's ring no longer runs at the ring bench's speed times the tt ratio, and the PFD saw 38 of the 44 reference edges, so the bench stopped. The cells are unchanged, and the next attempt must retune ilfd and the core ratio with the ring.

**Band search fails at ff.** At ff the ring's slowest band runs at 2.48 GHz at vctrl 1.2 V on the ring bench (2.25 GHz at 0.6 V), so in the model the N = 24 band search, which runs first at a cold start, ends fast at band 15 and raises cal_fail, and N = 27 and 30 are never searched (`make model CORNER=ff`, with the cause printed by the logic bench). The controller does what the plan asks of an end code. With every ff band centre scaled by 0.95 in a scratch parameter file the model locks at all three ratios, so the bands must reach lower at the fast corner, at the ladder midpoint and not only at the bottom of vctrl.

**No PFD gain at ss.** The PFD holds its flops in reset while arm is low. Arm's rise then has to pass a NAND, an inverter and the flop's reset recovery, about 600 ps at ss against the 490 ps that the pump bench gives it, so both flops set together when their master latches settle, whatever the phase. A PFD whose flops had a clear of their own, from both edges through the reset delay or a short pulse after arm falls, and ran free with D = 0 while arm was low, gave 0.275 fC/ps at ss on the pump bench and left the tt gain bench at 1.058 (N = 30). With it and the bias limit above, the transistor loop at tt (benches/loop.py) lost the reference edge at the PFD in 12 of 43 cycles, each miss left a one-sided pump pulse until arm fell, and vctrl swung by up to 300 mV a cycle and ran to 0 V, so both were taken out. Run alone afterwards in the tt loop (benches/loop.py on the schematic), this PFD held 20 of 20 cycles with 4.42 MHz, 5.12 ps period error and −41.2 dBc, against 4.44 MHz, 4.93 ps and −41.8 dBc without it in the sign-off run, so the bias limit broke the loop. The PFD is unchanged until a whole sign-off run can take it. The pump bench's arm fell 1 ns after the compared edges, which cut the PFD's own reset overlap (745 ps at ss) to about 300 ps, shorter than the pump at ss responds to. It now falls 2 ns after them, as in the core, and gives 0.258 fC/ps at tt where the cut overlap had given 0.367 fC/ps. With the unchanged PFD the bench at ss then loses the ring edge and fits −8.97 fC/ps, which is no gain.

**Divider at ss.** Band 15 at vctrl 1.8 V does not lock at +3 %, and the divider's free-running rate lies 6.3 % from a third of the ring's.

**The core ring against the bench's ring.** The loop's searches use the ring bench's deck, whose ring runs 5.8 % slower than the ring in the core at tt. One ratio taken at tt mispredicts ff by about 80 ps a cycle, so the ff loop started 57 ps slow of lock in place of fast. Timing the core itself at the corner, in a short run of the whole core with the pump held and every replacement suppressed, does not serve either. At tt in band 6 at preset 64 the bias starts only about 20 ns after power-up, and at 80 ns the ring still speeds up by 0.1 % in 8 ns while vbn and vctrl settle, so a run short enough for the loop bench can't time the core to the 0.3 % that the start needs. The searches keep the one ratio.

**sel_gen power, first attempt (not in the cell).** sel_gen runs about 50 units (4.92 mA on vcc at tt, benches/sel_gen.py on the schematic), and its timing-critical stages alone need about 25, so its 1.0 mA line needs a different architecture. Halving the tails of the retiming, the chain latches other than L3 and L4, vref, the in_window slave and the arm OR, at the same swing, brought vcc to 4.00 mA. The window then opened 47 ps after the rejected edge at N = 30 and delay 0, in place of 80 ps before it, because the slower H0 delivered L3's data after H3 had opened, and arm no longer fell in time at N = 27 and 24. The cell is unchanged. H0 and the arm path must keep their current in the next attempt.

**sel_gen bench out of date.** The bench's instance line still had the ports from before the compared-edge change, so ngspice rejected it. It now has the ring, replica gate and arm ports with their loads, and a ratio option. Its in_window sweep does not yet place the reference right at N = 27 and 24.

**Loop at ff after the ilfd was scaled.** In the sign-off run with the scaled ilfd and tap_buf (benches/loop.py on the schematic), the tt loop held 20 of 20 cycles, but at ff the searches aimed the start 27 ps a cycle fast of 3.0 GHz and the core ran 93.6 ps fast late in the warm-up, so the PFD saw 30 of 43 reference edges and the bench stopped (89,231 steps in 3,374 s). At tt the core started 4.7 ps slow where 21.6 ps fast was aimed at. The searches still scale the ring bench's deck by one ratio taken at tt with the old tap_buf, and the new tap_buf, four units into 750 ohm with scaled dummy injector gates, loads stage 3 differently, so the ratio no longer predicts the core at either corner. The ff loop held 20 of 20 with the old tap_buf. The fix is the one ring deck that carries the core's own loads, which is not in the tree yet.

**ilfd rate set by half-on injectors.** The R4 tracking holds tap_buf's input balanced, so the injector gates sit at tap_buf's common mode and the three injectors conduct part of the time between the divider nodes. In band 8 at 1.2 V (benches/divider.py's free-running deck on the schematic, with its input sources changed by a scratch script that is not kept in the tree), three times the ilfd's rate against the ring's is 0.983 at tt, 0.949 at ss and 1.044 at ff with the input balanced, and 1.130, 1.103 and 1.083 with tap_buf's input held at its two static levels. The injectors' conduction therefore moves the divider's rate by 8 to 15 %, and more than half of its corner spread (9.6 % balanced against 4.3 % held) comes with that conduction, which the ring's rate does not have. Tracking within 1 % needs injectors that are off at tap_buf's common mode, or a tracking measure taken at the injection's own mean conduction; neither is built.

## Ring for the spread, third attempt

**Ring headroom, third attempt (not in the cells).** This attempt loaded the ring as the core does, in one deck that the ring bench, the loop's searches and the block fit share: divider_front on stage 3, a replica of sel_gen's stage-3 followers with the latches they clock, the sampler on stage 1, out_buf into 150 fF a side and the core's wire estimates. The core speed ratio was dropped from the searches. The band bank got a fifth bit of least-size sg13_lv switches (0.15 um) on least cap_cmim units (1.14 um, 2.2 fF), and osc_tail got diodes of twice the width at twice the current and a steering pair four times wider. With every bank removed the ring alone runs at 3.95 GHz at ss. The bank's on-to-off ratio is about 7, so 3.45 GHz at ss allows about 21 least units while 2.33 GHz at ff needs about 23, and no bank size meets both ends. On the loaded deck (benches/ring.py, schematic) the bands ran from 1.457 to 4.464 GHz at tt, 1.274 to 3.401 GHz at ss and 1.663 to 5.686 GHz at ff, with at least 8.68 % overlap, so band_low, band_high and band_overlap held at every corner. Band 0 reached 3.22 GHz at ss at vctrl 1.2 V against 3.45 GHz. The least swing was 288 mV at tt and 257 mV at ss, the least Vce 0.427 V, the ring's power 6.03 mW at tt, the vctrl time constant 2.18, 2.89 and 1.83 ns at tt, ss and ff, and the fractional slope spread 30 to 34 % against ±25 %.

**The third attempt's loop at tt.** `make loop CORNER=tt` on those cells (89,233 steps in 2,091 s, schematic) searched band 9 and start preset 73 on the loaded deck, which gave 18.0 ps a cycle slow of 3.0 GHz there. Late in the warm-up the core's ring ran 83.1 ps a cycle fast, and the PFD saw 31 of the 44 reference edges at the mux, so the bench stopped. The loaded deck and the core still differ by about 1 % at tt, where they must agree within 0.5 %, and the cause was not found. Because the loop no longer held at tt, the third attempt's cells, the loaded deck and the fifth band bit (with the controller, the model and the block fit that carry it, which were built alongside and pass the logic bench on a 32-band parameter file) were kept out of the product, and the cells are unchanged.

**Temperature check with no bias point at −40 °C.** In the third attempt the ring sweep's temperature check stopped because ngspice found no operating point for bias_beta alone at −40 °C on the tt models, although it found one at the ff corner's −40 °C.

## Loop measurements

**Loop gain fitted to a settling that had not ended (R38).** The fit over cycles 1 to 16 took its settled error from the sequence itself, so the tt loop read K = 0.279 (4.44 MHz) with a settled error of −14.7 ps while it then held at −4.1 ps. The fit now takes the settled error from the held stretch and leaves out the first two cycles. Read again from the same tt waveforms (benches/loop.py --from, schematic), it gives K = 0.161 (2.57 MHz), under the 3 MHz that bandwidth_tt asks. Its own settled error is −3.87 ps against −4.08 ps held, so it passes the 2 ps test, but only narrowly: leaving out three cycles in place of two moves that error to +43 ps, because the PFD's reading alternates by up to ±10 ps early in the settling, and the ring's own error gives +2.6 ps against −4.9 ps held. The cycle ratios give K of about 0.12 at 40 to 80 ps of error and 0.25 at 4 to 6 ps, and vctrl's correction of the phase step gives 0.283, so one K does not describe this loop (R39). This stays open.

**vctrl read 3 ns after a pump pulse.** After each pump pulse vctrl dips about 1 mV below the level it settles at, and recovers over about 5 ns. Across the phase step's edge at tt, vctrl read 2 ns before and 3 ns after the edge moves by 5.50 mV, while it settles 4.99 mV lower by the next edge. K from the step's correction is therefore read from one reference edge to the next. The suppressed cycle's ratio (`--suppress-at`) still reads both of its steps 3 ns after the edge.

**Step comparison scaled by an error near zero.** With no settled error subtracted, step_error_pct divided by the model's error two cycles after the step, which is the held error plus 20K(1 − K) ps. At tt that is about −4.1 + 3.75 ps, so a first-order model with K = 0.25 from the same start read −0.76 ps there, and the tt run's 2.3 ps largest difference came to 302 %. Each run's own held error, the mean of its last eight edges, is now taken off both sequences before they are compared, so the scale is the step's own response. At K = 0.25 that response is 3.75 ps two cycles on, so 0.2 ps of alternation alone reads 5.3 %, and that unit case stays as an expected failure in tests/test_loop_step.py.

## Searches on the core

**The held core's vctrl is not the ladder's.** A scratch run of the loop deck's whole core at tt, not kept in the tree, with the pump held, every replacement suppressed and no reference (band 7, trim 0, vctrl preset to 1.2055 V, the ladder's value at code 64) showed vctrl moving with the ladder's own time constant: 1.204 V at 50 ns, 1.239 V at 120 to 140 ns and 1.232 V at 152 ns. The hold ties vctrl through a pass gate to a ladder tap of about 60 kΩ, which with the 2 pF loop capacitor settles with about 120 ns, against a 160 ns warm-up. The ring then ran at 2.9517 GHz at 152 ns, 0.34 % above the 2.9416 GHz of the same core with vctrl forced to 1.2055 V. So a start predicted from the ladder's code is off by a third of a percent at tt whatever deck predicts the ring, and the loop bench now forces vctrl through 10 mS until it releases the pump.

**The ring bench's deck against the core.** In the same scratch run with vctrl forced to 1.2055 V in band 7 at tt, the whole core's ring ran at 2.94161 GHz at 152 ns (within 0.03 % of its rate at 80 ns), and the ring bench's deck with its 15 fF stand-ins at 2.75968 GHz, 6.2 % slower. The core's ring needs about 60 ns from power-up to settle to 0.1 %, because bias_beta starts only about 20 ns after the supplies, so timing the core costs about 3,000 steps at 24 ms a step for each point. ngspice finds no operating point for the whole core, nor for the core without the PFD and the pump: with the bias's own point and the ring nodes as `.ic` and 1 GΩ shunts, with `noopiter`, and with gmin at 1e-10, each stops at "trouble with xcore.xbias.xq1", the NaN in a VBIC device's self-heating noted under the bias limit, and a `uic` start with the supplies already up stops at its first time point in the same device. The ring bench and the block fit therefore keep their deck, and the loop's searches run on the core itself (below).

**Searches timed through the mux window.** The first searches in the loop's warm-up timed 12 ring periods wherever a trial fell. With the pump held and no reference, the window still opens once every 30 ring periods and holds the ring's edge until it closes, so a trial that spanned a window read slow: at tt band 6 read 2.983 GHz and, 27 ns later, 2.889 GHz, and at ff band 10 read 2.990 and then 3.071 GHz. The check that makes the choices again with search_band stopped the ff run, because the deck's choice asked for a band it had not tried. suppress is now held high until the searches end, so the window stays shut while they time the ring, and the two readings of one band agree within 0.12 % at tt and 0.14 % at ff.

**The path probe left the replica latch set at ff.** The warm-up's reference pulse that times the reference path came at a fixed 140 ns for 5 ns. In the first ff loop with the searches on the core (89,270 steps in 3,142 s, schematic), arm rose 3.2 ns into that pulse, so the replica latch, transparent while the reference is high with arm as its data, passed arm and held ref_cmos high when the pulse ended. The first reference edge then gave ref_cmos no rising edge, the ring's edge alone gave DN until arm fell, vctrl fell from 1.231 to 0.885 V in one cycle, and the PFD saw 29 of 44 reference edges. The ring itself started 32.8 ps a cycle slow of 3.0 GHz between the last two windows of the warm-up, where 23 ps was aimed at. The pulse is now placed 1 ns after the last fall of arm before it, so it ends 2 ns before the next arm pulse rises.

**Free-running error read across a window.** The loop bench read the ring's error late in the warm-up from the edges of the last 11 ns, which hold one window. With no reference the window holds the ring's edge back, so the tt run read 141.1 ps a cycle where the edges between two windows give 36.9 ps, and the first table row gives 36.2 ps. It now reads the edges between the last two windows.

**Probe placed in the past.** The first timing of the probe from arm took the last fall of arm before the pause at 139 ns and put the probe 1 ns after it, at 130.4 ns in a tt run, which the transient had already passed, so no reference came, the path measure failed and the run placed no first edge. The probe now goes 1 ns after a fall of arm counted on by whole periods of arm, timed from two falls in the 25 ns before the pause, so that it comes after the pause and ends 2 ns before the next arm pulse.

**The tt loop in the core's own band.** With the searches on the core, the tt loop (89,267 steps in 2,510 s, schematic, probe at a fixed 140 ns) chose band 6 and started 36.9 ps a cycle slow, 68 ps a cycle off its lock point. It held 20 of 20 cycles after the step at −7.9 ps, in band 6 at vctrl 1.273 V, where the earlier sign-off run held at −3.6 ps in the band that the ratio-scaled searches chose, so the period error at trim 0 rose from 4.72 to 9.48 ps and the spur from −40.7 to −33.0 dBc. The lock point follows the pump's offset at the vctrl where the loop locks, which the trim search that the loop bench does not run would remove. The settling overshot: the error went from +60 ps through zero to −20 ps by cycle 9 while vctrl kept rising for five cycles after the error changed sign, and then crept back to −7.9 ps, so the fit against the held error failed its 2 ps test (own settled error −16.4 ps).

**The model's step case too slow to settle at tt.** Started from the tt run's band and free-running error (36.9 ps a cycle), the model's step_20ps settles with a cycle ratio of about 0.87, K = 0.13, where the transistors' step gives 0.31, so after 43 edges its error still moves 0.93 ps over the last eight and its settling check fails (sign-off run of 802fbf1, model with params_tt.svh). At ff it settles and the comparison gives 94.2 %. The model's ring and K_v come from the ring bench's deck, which runs about 4.7 % slower than the core; the fit is not changed, so step_agreement stays listed.

## Bias limit and counter reset

**Warm-up timed from the ring's start.** The loop bench was changed to wait for clk_out to swing 150 mV and then warm up for 90 ns, so that a later bias start would move every edge with it and the run would be shorter. Four tt loops on the schematic with that start all lost reference edges at the PFD (31 or 33 of 43 or 44) and stopped: the design with the bias limit and the scaled ilfd, each of them alone, and neither. In the last of these (82,264 steps in 2,481 s) the ring started at 23.5 ns, the first reference edge came at 117.2 ns, the PFD missed the reference edge at 137 ns, and from about 210 ns the arm pulses came every 10.35 ns, so the ring ran 3.5 % slow and left the window. The same design with the fixed 160 ns warm-up held 20 of 20 cycles, so the short start is the cause, and the bench keeps its fixed warm-up. The bias limit below needs the start placed from the ring's timing, so it is not in the cell either. Why the shorter start runs away was not found.


**Bias limit moved I·R by up to 1 %.** The limit of the ring's operating-point attempt (M20 in M18's source, its gate on a diode fed by an 80 kΩ rppd) drops about 175 mV at the unit current at tt, which moved ao off aa and lowered the settled unit tail by 0.67 % at tt and 0.97 % at ss (bias_beta on a DC supply with its 46-unit load). M22 in the common source of the amplifier's mirror load now carries the whole tail at M20's current density, so both sides see the same drop, and the settled unit tail and I·R lie within 0.11 % of the cell without the limit at tt, ss and ff.

**The limit does not mend the operating point of the larger decks.** With the limit, ngspice still finds no operating point for some ring, sampler and out_buf points (doc/crossings.md gives the table). Every failing run shows the same sequence: the first Newton attempt from zero gives a NaN in a VBIC device's self-heating, and gmin stepping, source stepping and the transient start that follow all fail. Which points fail changes with small circuit changes, as from one tt ring point that converged without the limit and fails with it. Skipping the first Newton attempt (`noopiter`) let some of them converge and broke others. The decks' start remains open.

**Clock gate for the counter reset was slow.** A NAND and an inverter (x2 and x4) that held the flops' clock low in reset moved the counter pulse 113 ps later against the ilfd's edge at tt, and an x8 inverter still 96 ps. A pass gate with a pull-down moved it by 82 to 124 ps. The flops are now clocked as before, and the reset drives each flop's own nodes (a Qb pull-up and weak y and x pull-downs), which moves the pulse by 2.5 ps.

**Divider deck from zero.** With the counter reset in place (its clock-gate form), the divider bench's free-running deck found no operating point at six of the seven corners and crossings without the bias's own point as `.ic` and the 1 GΩ shunts, and at 12 of 21 points with the bias point alone. The NaN lay in bias_beta's HBTs, so both stay in the deck. The hold of the divided clock during the operating point is no longer needed.

## Band history and the deck agreement

**The ring bench's stand-ins against the loaded ring.** `make review-r23` (benches/deck_agreement.py, schematic, run once a corner on the cells of c29966d, outside sign-off) runs the loop deck's whole core with its pump held and the same core without its PFD and pump, which leaves the ring with every block that loads it, both held in the loop's band at the ladder midpoint from their start. The loaded ring runs 0.0004 % above the core at tt (band 5, 3.16216 GHz), 0.038 % below it at ss (band 0) and 0.010 % below it at ff (band 10). The ring bench's deck with its 15 fF stand-ins gives 2.9496 GHz in band 5 at tt, 6.7 % under the core held in that band. The warm-up's band search had timed the core's band 5 at 3.0963 GHz, which made the stand-in deck look only 4.74 % slow.

**Bank switches turned off fast.** A switch turned off in about 50 ps leaves its channel charge on the floating plate of its capacitor, about −0.3 V, and the off bit then loads the ring more than it does from the operating point. On the ring bench's deck at tt, in scratch runs with the band sources stepped at 3 ns (not kept in the tree, schematic), a change from band 8 or band 15 to band 5 left the ring 0.30 and 0.36 % slow, with no recovery over 26 ns. A 25 kΩ rhigh resistor in each bit's gate line in osc_bank turns the switches off over about 0.5 ns, and the same changes then leave 0.08 and 0.13 %, with band 5's own rate unchanged (2.9500 GHz) and the divider's margin and tracking unchanged (benches/divider.py --signoff at tt: 7.50 % and 1.56 %). Pull-downs of 100 kΩ on the plates removed the history as well but slowed band 5 by 2.1 %, so they are not in the cell.

**The ring and the ilfd keep one of two locked states.** On the loaded deck at tt, in scratch runs of that deck with its band sources stepped (not kept in the tree, schematic), the search's codes (band 8 to 60 ns, then 4, 6 and 5 from 78 ns) leave the ring at 3.0979 GHz from 80 to 100 ns against 3.1622 GHz held in band 5 from the start, 2.0 % slow with the gate resistors (2.35 % without them). The ilfd is locked in both runs (three times its rate equals the ring's within 0.01 %), and vbn, vbm and vbx agree within 0.1 mV, so the ring's rate depends on the state that the ilfd locked in, which reaches the ring back through tap_buf. The warm-up's band search on the core meets the same: at ss it timed band 0 at 2.885 GHz, where the core held in band 0 runs at 2.979 GHz. The path in tap_buf was not found; this stays open under ring_deck_agreement.

**No operating point for the loaded deck.** Forced ring nodes, a kick, the bias's own point as `.ic` or `.nodeset`, and `.nodeset` of all 1,141 nodes from an 80 ns warm-up each stop at "trouble with xbias.xq1", the NaN in a VBIC device's self-heating. `.ic` of every node from the warm-up gives an operating point at tt, ss and ff, but the ring then runs 0.2 % under the warm-up's own continuation (tt, band 5), and adding the PFD and pump, or only a capacitor on vctrl, makes it fail again. The agreement bench therefore starts both decks from zero with the supplies ramped, about 300 s for the loaded deck and 450 to 620 s for the core to 100 ns on one thread. The ring bench's 48 sign-off points on the loaded deck would cost about 30 CPU-minutes a corner in one transient with the band stepped, which the 200 CPU-minute sign-off can't take while the loop runs 46 to 58 minutes a corner, and band steps within one run meet the two locked states above; so the ring bench and the block fit keep the stand-in deck.

**Temperature check.** The ring bench now runs bands 0, 8 and 15 at the lowest, middle and highest vctrl at −40 and 125 °C in the corner's process and supplies. Band 0, with every switch off, runs 9 to 10 % slower hot; band 15, with every switch on, runs about 9 % faster, since the switches' on-resistance rises with temperature and hides part of the bank. No band picked at one end reaches its target at the other with a margin: the least margin is −6.29 % at tt, −5.57 % at ss and −7.41 % at ff (benches/ring.py in the sign-off run of c29966d, schematic, stand-in deck), short of the ±6 % a band that the plan asks for.

**Divider bench's ring after the gate resistors.** In the sign-off run of c29966d the divider bench's ring deck at ss (band 0, vctrl 1.8 V) found no operating point, the same NaN in bias_beta's xq1, where it had found one before the bank's gate resistors; which points fail changes with small circuit changes, as noted under the bias limit. Its ring deck now falls back, as the ring bench does, to the bias's own point as `.ic` with 1 GΩ shunts, and the bench then runs at ss and ff (benches/divider.py --signoff run alone on 7231d08, schematic: lock margin 7.50 % at both). The same run's planted open band switch no longer applied to osc_bank.sch, whose gate labels are now g0 to g3; the patch ties g3 to vss.

**ff loop past its time limit.** In the sign-off run of c29966d the same tt loop took 3,624 s for 89,270 steps against 2,769 s in the run of 802fbf1, on the same design, and the ff loop passed its bench's 75-minute limit and gave no figure. The cause is the loop's length on a slower machine, not a circuit change; the fix is the two-run form of the plan, which is not built yet (loop_two_run).

## Loop in two runs

**Behavioural ring held to the time step.** The first settling run used the behavioural ring of the first loop, whose stages ramp at a fixed rate and hand over when the input crosses within about 5 ps. At the loop's 6.67 ps largest step and the transistors' default tolerances, nothing made ngspice shorten a step at a hand-over, so each stage delay was rounded to the step grid. The ring's own period between replacements then moved by up to 4 ps from cycle to cycle at a steady vctrl, and the PFD error wandered from −100 to +30 ps over the whole run (tt, scratch run of the settling deck, behavioural oscillator). Each stage is now a first-order lag towards the limited sign of its input, like a CML stage, so its waveforms are smooth over many steps. Its stage time constant and state amplitude are set from three short runs of the ring alone at the loop's time step, which bring the period within 0.02 % of the fitted rate and the swing within 0.5 %.

**Parameter arithmetic inside B-source expressions.** In the first smooth ring, `v(vcc, vss) - {voff + vsw/2}` gave levels 0.285 V high, and `tanh({gain}*v(m)/{vsw/2})` gave a quarter of the gain, so the ring did not start. The braces were not taken as one number. Every expression in the behavioural cells now uses single parameters in parentheses, computed on a `.param` line.

**Settling run started slow stopped its ring.** A settling run started 70 ps a cycle slow of 3.0 GHz brought its second reference 70 ps before the ring's edge. The mux then held stage 1 at the reference's level, the ring stood still for 5.5 ns, and the PFD's 5 ns pulse drove vctrl from 1.20 to 2.09 V, after which the loop ran down to 0 V (tt, scratch run). These cells stop the ring for a reference more than about 50 ps early (review_r1_sweep). The settling run now starts 70 ps a cycle fast, so the first references come late into the window, as the whole loop's start reaches the same side after its first correction.

**A slow current into vctrl after power-up.** Between comparisons, with no pump pulse, vctrl keeps rising: by 2.9 mV in the 5 ns before the first reference edge of the whole loop at tt, 1.1 mV at edge 11 and 0.52 mV at edge 41, where the loop holds with each comparison taking 0.53 mV back (benches/loop.py --whole at tt, this tree, schematic). The current is still settling 400 ns after the supplies ramp, so the zero-charge point that a run of twelve cycles sees lies about 10 ps from the one the loop holds at in the end. The transistor run fits each vctrl move against its own PFD error and the previous one, which takes in the quarter of a comparison's charge that reaches vctrl only in the next cycle, but it can't take in a current that settles over 40 cycles. At tt the fit gives a zero-charge error of −16.87 ps and a period error of 18.87 ps (sign-off run of 3312786) where the whole loop holds at −7.75 ps with a period error of 9.34 ps. The source of the current (the pump's bias filters are the likely place) was not found, and it stays open under period_error.

**Settling run alternating at tt.** In the sign-off run of 3312786 the settling run at tt settled from 80 ps a cycle fast to about −16 ps over 23 cycles, but after its +20 ps step its PFD error alternated between about +5 and −23 ps and vctrl by 2.2 mV from cycle to cycle, and no counted cycle held. Its PFD read 12 to 21 ps above the behavioural ring's own error where the core's reads 2 ps, so the behavioural mux, which blends the reference and the ring's edge through its select, replaces the edge later than the core's mux and with a delay that depends on where the reference falls. The whole loop on transistors at tt holds after the same step. The settling run's mux is not fitted to a reference sweep yet, and sign-off runs the whole loop at tt. At ff the same run lost one reference edge at the PFD (53 edges at the mux, 52 at the PFD) and gave no figure.

**The behavioural ring's memory made the settling run alternate.** Each stage of that ring was one first-order lag whose state swung only about ±0.59 of its limit, so a stage that the mux had forced kept part of the reference's timing into the next edges: the ring's edge at stage 3 after a replacement moved by 0.7 to 0.8 ps for each picosecond that the reference lay from the ring's own edge (ff settling run of the sign-off run of 3312786, read edge by edge), where the core's moves by 0.25 to 0.30 (the transistor run of the same sign-off run). With that carry-over p, the PFD's error is e_k = ε_k − p·e_(k−1) for a ring error ε_k, and the loop's characteristic equation is (z − 1)(z + p) + K·z = 0: with p = 0.8 and K = 0.68 it has a root at −1.17, an alternation that grows; with p = 0.3 the root moves to about −0.5, which decays, and the core's own PFD error alternates in that way. Each stage is now a fast lag on the limited input, a tanh of three times its state and a slow lag, which swings the state fully, and the mux blends the two inputs through lags of their own (5 ps plus and minus a fitted skew), with its select's sharpness 2kT/q. The loop bench fits the split between the two lags and the skew to a reference sweep of the core's own ring deck with the core's window timing (benches/replacement.py).

**Reference sweep read through the wrong window.** The first sweeps of the ring deck used a fixed window, 120 ps before and 95 ps after the rejected edge, and at tt found a slope of 0.37 to 0.55 and a rejected edge delayed by about 18 ps, neither like the core. The core's own window at tt opens 80.5 ps before the rejected edge and closes 124.0 ps after it (the transistor run's first reference window in the tt two-run loop on the cells of db0ae46, schematic), and with it the ring deck gives a slope of 0.070, a replaced edge 2.68 ps from the reference's offset line and no delay of the rejected edge. The window's timing is now read from the transistor run's first window; the warm-up's searches keep sel low, so the snapshot that the settling run is fitted to is written 1 ns after the first reference edge, which adds about 24 ns of whole-core transient before the settling run can start.

**sel_gen's bench window at ff.** sel_gen's own bench (benches/sel_gen.py on the cells of b65e43b, schematic) gives a window opening 102.4 ps before and closing 94.7 ps after the rejected edge at ff, where the core's opens 125.8 ps before and closes 92.9 ps after it; at tt the two agree within 0.5 ps (80.7 and 124.3 ps). The fit therefore takes the window from the core and not from sel_gen's bench.

**The behavioural mux does not reproduce a late reference.** Over references from −5 to 50 ps after the ring's edge both curves are fitted within a picosecond, but for a reference later than about 50 ps the core's replaced edge falls back towards the ring's own, because the window's close cuts the replacement short, and at ff the core delays the rejected edge by 10.3 ps (reference sweeps of the ff two-run loop on the cells of db0ae46, schematic); the behavioural mux does neither. A stall parameter that delayed the rejected edge with the select had no effect on the fit and was removed. The settling run's references stay within the fitted span once it has settled; its start, 80 ps a cycle fast, passes through the unfitted range.

**Sharpened clock in the behavioural sel_retime.** The first behavioural sel_retime drove its clock bridge from a tanh of the clock pair into 0.2 pF through 1 Ω, so that the bridge would see the crossing within a step. That node made ngspice step at about 1 ps for 20 to 50 ps after every stage 3 edge: the settling run took 177,236 steps (3.5 ps on average) and 2,441 s at tt, where the whole core runs at the 6.67 ps largest step (tt two-run loop on the cells of db0ae46, schematic, outside sign-off). The clock is now sensed directly, as the ilfd's is, and the sel_gen bench's window, gate and arm edges with the behavioural sel_retime lie within 2.4 ps of the transistor cell's at tt, most within 1 ps (benches/sel_gen.py at tt with and without --behavioural-retime on the cells of ad628ae, schematic).

**The drift of vctrl after power-up comes from the trim DAC.** `python3 benches/pump.py --drift` (run on the cells of ad628ae, schematic) runs bias_beta, the 45 tail units on vbn and the pump from zero supplies with UP and DN low, trim 0 and loop_hold released at 100 ns, with a 0 V probe in series with every device on vctrl (schematic, tt). At code 0 the DAC's fixed +32 step source M80 copies the reference diode tr_p, which settles in about 75 ns, while the 32 step sinks share the gate line tr_n, a diode fed by one 0.69 µA copy and loaded by 96 unit gates of 0.5 by 3 µm. tr_n must move about 0.57 V on about 260 fF, so it settles about 320 ns after the supplies ramp, and until then M80's 686 nA flows into vctrl: 663 nA from 160 to 170 ns, 246 nA from 250 to 260 ns and 13 nA from 300 ns on, a rise of 38.7 mV from 160 to 300 ns. The cell's note gave 60 ns. The replica amplifier and the vdum buffer add up to ±0.8 µA through their input pairs' gate capacitance until about 150 ns (past 160 ns at ss). Copying M80 from the sink line through a diode of its own fed by 30 step cells cut the current from 160 to 250 ns to within 35 nA at tt, ss and ff with the pump bench's figures unchanged, but the new diode's own charge then drew up to −205 nA between 270 and 420 ns, inside the settling run's step and held stretch, so the cell is unchanged. Feeding tr_n with four times the current moved the remainder to −350 nA near 165 ns, and an nMOS follower from vbn leaked 160 nA into tr_n at ss. The fix needs tr_n settled before the pump is released (pump_trim_settling).

**Flat window in the settling fit on a fresh clone.** In the first `.ci/run` of this work, in a fresh clone with an empty environment, the unit test that feeds the vctrl time-constant fit a flat frequency track failed: every candidate time constant then fits to rounding alone, and the numerical library in use picked the last one, so the fit reported a time constant at the end of its range where it should have refused the track. The fit now refuses a window whose frequency moves by less than 0.05 % before it fits, and the test passes in both environments.

**XSPICE tightened the settling run's step control.** ngspice sets trtol to 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in every settling run's log), and the settling run's behavioural ilfd, counter and sel_retime are such devices, while the transistor run and the behavioural ring's calibration runs have none and keep the default 7. The tt settling deck of the sign-off run of 5b690a6, rerun side by side at trtol 1, 7 and 3 and with a 10 ps largest step (schematic, outside sign-off), took 1,583 s at 1 (128,619 steps), 1,103 s at 7 (99,758 steps, held −7.72 ps against −7.41, step K 0.2225 against 0.2278) and 905 s at 7 with the 10 ps step, where the behavioural ring, calibrated at 6.67 ps, started 6 ps a cycle from lock instead of 60 and the run no longer met its start. At 7 the shortened ff settling run (below) held only 19 of 20: its fitted fast lag is 6.5 ps, under the largest step, and the held error scattered by 3 to 6 ps from cycle to cycle, where at 1 it stays within about 0.5 ps. The settling run now sets trtol to 3 (`set xtrtol=3`); the shortened tt and ff decks then hold 20 of 20 at −8.00 and −6.22 ps, within about 0.7 ps from cycle to cycle at ff, in 847 and 1,007 s (both decks side by side, fits from the loop bench's runs on d49da50's cells, schematic).

**The ring's rate depends on the largest time step.** The core of the loop deck held in band 5 at tt with its pump held (benches/deck_agreement.py's core deck, 100 ns from zero, schematic, three runs side by side) runs at 3.15287 GHz with a 4 ps largest step, 3.16223 GHz with the loop's 6.67 ps (+0.30 %) and 3.18126 GHz with 10 ps (+0.90 %), in 25,019, 15,013 and 10,021 steps: every step is the largest one, so the transistor run's time is set by its largest step and its 285 ns, and a longer step would move the ring's rate by more than the loop's searches resolve. The ring bench runs at 5 ps, so it times the same ring a little slower than the loop deck does; that difference is not corrected.

**Shorter settling run.** The settling run's warm-up is now 80 ns (from 100), its +20 ps step comes on edge 20 (from 24), its held stretch is edges 25 to 44 and its −20 ps step comes on edge 45, 47 reference edges in all (from 52), 555 ns against 625. With trtol 3 the tt run held 20 of 20 from edge 25 on. The earlier release also meets more of the trim DAC's settling current (pump_trim_settling): in the tt deck at trtol 3 vctrl rose by 23 mV over the first five cycles while the ring was already fast, and the PFD error moved from −70 to −92 ps before it turned, so the fit against the held error gives K = 0.064 (0.561 at ff, with its own settled error 15.2 ps from the held one) and still no bandwidth figure. The fix belongs in the pump's trim DAC, which must settle before the pump is released; it stays open under pump_trim_settling and the bandwidth rows.

## Pump start, trim and loop gain

**A held start by .ic stopped at the first time point.** Started with the supplies on from t = 0, uic and .ic lines for every node of bias_beta and the pump at their operating point, the drift bench and the loop deck stopped at once ("Timestep too small; initial timepoint: trouble with xbias.xq1", and "The temperature limiting function received NaN"). uic starts the internal nodes of every VBIC and PSP device at zero against terminals at the operating point. The decks now keep the 0.5 ns supply ramp and pull each node of the two cells onto its held point through 100 mA/V sources scaled with the ramp, which let go over 100 ps at 2 ns (benches/held_point.py).

**The held point not found at tt after the DAC's cascode.** With the trim DAC's new cascode, the operating point of bias_beta and the held pump failed at tt (gmin and source stepping both failed), though not at ff. A 1 Tohm shunt on every node (`.options rshunt=1e12`, 1.2 pA at vctrl) finds it at every corner and vctrl tried, including a settling run's 1.324 V, where the old cell had failed as well.

**The old DAC's drift.** Started from zero, the trim DAC put up to 686 nA into vctrl until about 300 ns after power-up. Started from the held point with the new cell, `benches/pump.py --drift` (schematic, cells of ee9ae1b) gives at most 11.8, 13.4 and 9.0 nA at tt, ss and ff in 10 ns windows from 5 ns after the pump's release at 30 ns, and 4 to 6 nA once settled. The release itself puts 1.45, 0.62 and 2.71 fC into vctrl in its first 5 ns, mostly through the trim steering switch and the comparator's input gate, and the pump's amplifiers settle for about 25 ns after the pulls let go, so a pump released earlier than about 30 ns after them meets up to 50 nA.

**Code 0 of the scaled trim DAC was not balanced.** Scaling the DAC to 30 nA a code left the sinks' drains on vctrl while their diode sat near 0.55 V, so code 0 drew −3 to −46 nA over 0.8 to 1.6 V at ff and −13 to −56 nA at ss. A cascode (M156 with its bias diode M155) now holds the sinks' drains at tr_n, and code 0 stays within 0.4 to 10 nA from 0.6 to 1.8 V at all three corners. Each bit switch is now as wide as its step, since the single bit-5 switch dropped 7.6 mV at ss.

**The held test read the tap after the trim had moved it.** vctrl less the ladder tap read only −1.5 mV at tt with the old cell at trim −32, because the trim current pulls the tap itself through its 24 to 50 kOhm. The pump bench now also prints held_move_mv, the held vctrl at each end code less that at code 0: 13 to 19 mV with the old cell and under 0.06 mV with the DAC steered to vdum while held.

**A ratio change cut the start hold short.** A ratio change within the 64 reference cycles after enable loaded the 32-cycle relock hold, so the pump was released after 56 cycles. The change now keeps what is left of the longer hold, and the logic bench's lock_times case checks it.

**The settling fit among the charge readings.** The settling run compared K from its settling fit with K from its two steps. The replaced edge carries part of each error into the next cycle, so the settling fit reads K 14 % under the charge at K 0.385, carry 0.275 and lag 0.84 (unit sequences in tests/test_loop_sequence.py). The settling fit is now compared with the model's own settling fit, and the charge readings (both steps, the transistor fit, the model and the blocks' product) with each other.

**The period error read through the carry-over.** The transistor run took the ring's own error less the PFD's as the mean of its last five cycles. With carry-over that difference follows the error of the cycle before, which has not settled by then, and from a +15 ps start it read 1.62 ps where the loop settles to 1.275 ps. The difference is now fitted against the previous cycle's error over the cycles after the step and taken at the zero-charge error.

**The pump bench's charge per picosecond read 25 % under the loop's.** The model's K, the pump bench's vctrl move a picosecond times N times the core's ring slope, gave 0.195 at tt and 0.330 at ff where the transistor fit and both steps gave 0.254 to 0.261 and 0.413 to 0.425 (`make loop-two-run` on the tree of ee9ae1b, schematic). The vctrl capacitance, the PFD's pulse widths and the ring slope agree between the bench and the loop within about 1 %. The bench biases the pump from 100 uA in one unit diode, which puts vbn at 1.054 V at tt and 0.995 V at ff, while bias_beta holds 1.083 and 1.038 V in the core, and its alternating phases (0, 5, −5, 10, ...) leave about 6 % of each comparison's charge to the next reading, whose sign is opposite. The bench's own PFD deck with the core's vbn and two zero-phase cycles after each phase gives 209.9 and 254.8 uV a ps, K 0.257 and 0.433. The pump bench now biases the pump from bias_beta with the 45 tail units' gate load on vbn and follows each compared phase with two cycles at zero phase, counting the charge of all three less the zero-phase charge of the two: `python3 benches/pump.py` (cells of 9b1051b, schematic) gives 210.8, 252.3 and −1280 uV a ps at tt, ff and ss (ss has no valid gain, pump_corners), and `make blocks` carries 210.8 and 252.3 into the model's parameters. The stronger bias also raised the trim DAC's step to 33.5 nA at tt and 35.1 nA at ff, and lowered static_offset_ps at tt from 11.88 to 9.69 ps.

**The ff block fit stopped on a stale ring.** `make blocks CORNER=ff` stopped because the tanh curve missed band 8's point at 0.6 V by 0.55 % against its 0.5 %. That point now starts only with a kick and reads 2.8585 GHz where the committed parameters held 2.8939 GHz; run 15 ns from a kick, from a kick at the bias's own point and from forced nodes at the bias's point (the ring bench's deck at ff, band 8, 0.6 V, on the cells of 9b1051b, schematic, runs outside the tree), the ring settles at 2.857 to 2.860 GHz in all three, so the old figure was a start that had not settled, on cells before the bank's gate resistors. Band 8 at ff moves 4.4, 4.4, 4.6 and 3.1 % of its centre over the 0.3 V steps from 0.6 to 1.8 V (`make blocks CORNER=ff` on the cells of 9b1051b, schematic): it saturates sooner above the centre than below it, which one symmetric span can't follow. The model's ring now has a span below and a span above V_MID (0.2123 and 0.1156 at ff, 0.0763 and 0.0737 at tt, from the same runs), the fit keeps its 0.5 % tolerance, and model/params_ff.svh is generated again. Its bands also moved by up to 3.3 % (band 0: 4.5328 to 4.3847 GHz), since it was last made before the bank's gate resistors.

**The step comparison started the model from the ring's own error, not from its distance to lock.** The model's step_20ps case was started at the transistor run's ring error on edge 1 (23.22 ps at tt, 8.42 ps at ff), but the transistor loop settles where its ring runs 11.85 ps (tt) and 33.45 ps (ff) a cycle short of the reference, the mux path's mismatch, while the model settles near its PFD offset. At ff the model therefore started 15.8 ps from its own lock where the transistors started 41.9 ps from theirs, its error two cycles after the step fell to 0.3 ps, and step_error_pct, read against that error, gave 1,685 % (`make loop-two-run CORNER=ff`, schematic, on the tree that became 9b1051b, before the model's start was mended and with the pump bench's new gain). The model now starts from the transistor run's ring error less the one it settles to, plus the model's own settled ring error, found from a first model run: 171.7 % at ff and 74.1 % at tt, the model run again on the printed transistor sequences of those runs (a script outside the tree).

**One straight carry could not follow the core's replaced edge.** The model carried one slope of the core's replaced-edge curve, fitted between −5 and 50 ps of reference offset. At tt the sweep's new phase rises 0.57 ps a ps for a reference 15 to 35 ps early and 0.03 ps a ps for a later one, and the fit gave 0.068, so the model alternated far less than the transistor run's first cycles, whose PFD errors of +25 to +33 ps land on the steep side. At ff the fit's span took in the point at 43.7 ps, where the window's close already bends the curve to 20.95 ps, and gave 0.449, where the points at 3.9 and 23.9 ps give 0.12, so the model alternated more than the transistors. The loop bench now gives the model the core's sweep point by point, straight between points and along the end segments beyond them (tb/nipsy_tb.sv, +curve_points), and the straight slope only where there is no sweep: step_error_pct falls to 65.61 % at tt and 22.92 % at ff (the sign-off run of 9b1051b, transistor run on the schematic against the model).

**The vctrl time constant fitted across the band switch.** With the cascoded tap_buf, the ff transistor run's warm-up (`make loop-two-run CORNER=ff`, schematic) switched from the search's last trial band 12 to band 11 at the moment that the first vctrl trial dropped vctrl by 0.2 V. The ring's period across that moment read 2.788 GHz between periods of 2.870 and 3.012 GHz, and the fit of vctrl's time constant, which left out only the first 0.3 ns after each step, put its best time constant at the 0.2 ns end of its search and stopped the bench. The band switch turns over in about 0.5 ns, so the fit now leaves out 0.7 ns after each step. The same warm-up then gives 2.16 ns, and 2.28 and 2.12 ns from the two trials fitted alone.

**The cascode did not remove the band step.** With tap_buf cascoded behind its follower pair, `make review-r23` at tt (schematic) still timed the core stepped through the search's codes 8, 4, 6, 7 and 6 at 3.04338 GHz against 3.09859 GHz held in band 6 from its start, 1.78 % slow, and the warm-up search's trials lay 1.5 to 1.8 % under the core held in each band, except the first trial in band 8, the band the run starts in. The state of the ilfd was not the cause. An off band switch leaves its capacitor's plate floating, and the supply ramp of a run started from zero charges it through the capacitor to about 1.6 V, where the switch's drain junction is reverse biased and adds less capacitance, while a switch that was on and turned off leaves its plate at 0 V. The ring bench's deck held in band 6 at tt (scratch runs of benches/ring.py's deck, schematic) ran at 2.8405 GHz with its plates near 0.1 V and at 2.8836 GHz with the off plates started at 1.5 V, 1.5 % faster. Each plate now returns to vss through 25 kΩ of rhigh in osc_bank, and the same deck then runs at 2.84191 GHz held in band 6, 2.84195 GHz stepped through 8, 4, 6, 7 and 6, and 2.84178 GHz with the plates started at 1.5 V. A 200 kΩ bleed (72 um of rhigh) settled the plates as well, but its own capacitance slowed the ring by 3.8 %.

**The settling run started too near its lock.** With the bank's bleed resistors the tt loop searched band 7 and locked with its ring 22 ps a cycle fast, the mux path mismatch at that band and vctrl, so the settling run's start, 80 ps a cycle fast of 3.0 GHz, lay only 49.3 ps from its lock, under the 50 ps that the bandwidth fit needs, and the bench gave no bandwidth (`make loop-two-run CORNER=tt`, schematic). The start now aims 90 ps a cycle fast: the tt run then starts 57.5 ps from its lock and fits K = 0.248, 3.95 MHz. The reference then comes about 90 ps after the ring's edge, inside the core's window at tt, which closes about 124 ps after it, but outside the model's quarter-period window, so the settling sequences of tests/test_loop_sequence.py keep their own 80 ps start.

**The divider's lock margin over mismatch fell under its search.** In the sign-off run of 5338a97 (schematic), sample 8 of divider_mc at tt put the ilfd 16.2 % fast of a third of the ring at band 0 and 1.8 V, where the sign-off run of 9b1051b's sample 8 had given 3.69 %. The bank's bleed resistors added eight rhigh devices to each bank, so every seed now draws another mismatch sample. The bench searches the lock edge at 12 and 15 % from the ilfd's own rate, and both locked, so it could only show an edge at least 15 % away, 1.26 % beyond the ring's top. The other nine samples give 3.51 to 10.34 %. The search must reach past the ring's own distance from the ilfd plus the 3 % asked for, which it does not do yet.

**The counter divided by 8 in place of 9 at N = 27's rate at ss.** The counter's reload came from a decode of the terminal count through the ratio mux on c0, an AND, an AOI and an inverter, and then through the reload mux into c0's flop. At ss that path did not settle within the 1.11 ns of a 0.90 GHz clock. Entering the terminal state, c0's fall put a glitch on c0's own data until the decode caught up, and the glitch left the flop's first stage discharged at the reload edge, so the count restarted at 1 and every cycle held 8 clocks (the counter deck at ss with the counter's inner nodes written out, schematic, cells of 3e863a6). Ratio 2 at 1.05 GHz counted 2 and 9 in turn at ss. The divider bench had clocked the counter from the ring bench's band 8 at 1.2 V, under 0.8 GHz at ss, so it never met the fault. The counter bench now clocks tspc_div at each ratio's own divided rate and 5 % above through cml2cmos's output stage, in sign-off at tt, ss and ff and at the crossing cases. The terminal count is now registered one state ahead in a flop of its own, so the reload gates start from a flop, and every ratio counts right at all seven corners and cases, and at ss up to at least 1.17 GHz.

**Every mismatch sample of the divider gave the same margin.** divider_mc tests lock at 4.5 % either side of the sample's own core ring and searches below only where that fails. With the counter's new devices every seed draws other mismatch, and all ten samples at tt locked at 4.5 % both sides, so the bench printed 4.50 for each and signoff could not see mismatch act (the sign-off run of e095697, schematic: core rings of 3.77 to 4.05 GHz at band 0 and 1.8 V). The bench now also prints each sample's core ring rate, core_ring_ghz, beside the margin.
