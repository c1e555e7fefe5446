# NIPSY

NIPSY is a multiplying DLL on IHP SG13G2 that clocks the serializer of a 2.4 to 3.0 Gb/s uplink from a 100 MHz reference, at N = 24, 27 or 30. A three-stage npn13G2 CML ring with rppd loads runs at the output rate. Its first stage is a multiplexer that, once every N ring cycles, passes the reference edge in place of the ring's own edge, so the ring's phase error is cleared every reference cycle. A select-gated PFD compares the ring's own N-th edge, taken at the mux's ring input before the mux drops it, with the reference edge taken at the mux's reference input, and a charge pump on a cap_cmim capacitor trims the ring's tail split until the two coincide. The first divider is a divide-by-3 injection-locked CML ring with symmetrical injection: three sg13_hv injectors join the divider nodes that lie 120 degrees apart, and one input drives all three gates.

```
 ref_in ─> ref_buf ──────────┬──> osc_mux (ring | ref, sel) ─> osc_stage ─> osc_stage ──┬─> out_buf ─> clk_out
   │                         │         ^                                                 │ stage 3
   │                         │         sel <── sel_gen <── tspc_div <── cml2cmos <── ilfd (/3) <── tap_buf
   │                         │                   ^  (flop chain, window, gate, replica, arm)
   │                         └─ ref_p/ref_n ─────┘  <──────────── ring_p/ring_n from stage 3
   ├─> pfd (ring_cmos, ref_cmos, arm) ─> pump (+ trim DAC, preset ladder, comparator) ─> vctrl
   │                                                       vctrl ─> osc_tail ─> ring and ilfd tails
   └─> sampler (clock through a replica path and a delay trim, data from the mux output) ─> early
 bias_beta ─> swing reference ─> every CML tail
```

The gate latch that starts the PFD's ring input is clocked straight from stage 3, so the PFD sees the ring's own N-th edge. The reference edge reaches the PFD through a replica of that latch, clocked by the reference at the mux and fed the arm pulse as its data, then a replica of the gate's NOR and an identical CML-to-CMOS stage. The arm pulse comes from the same flop chain and spans the compared edges by more than a ring period on each side. doc/blocks.md gives the ports and the reasons.

## Results

Every analog block is a transistor schematic on the PDK. The figures below come from the schematic, none from an extracted layout, and each names its corner and its run. The loop bench, benches/loop.py, runs the specification's two runs at each corner in sign-off. The transistor run, with every block on transistors, runs the core's own band and vctrl searches and then twelve reference cycles started near lock with a 20 ps reference step on edge 2. The settling run, with a behavioural ring, mux, ilfd, counter and sel_retime and every other block on transistors, starts 90 ps a cycle fast of 3.0 GHz, settles and holds. Each loop figure below names the run that made it, and all of them come from the schematic. The table's loop figures marked the tree of 49bc9ba are from `make loop-two-run` at tt and ff on the cells with the PFD's own clear, the cascoded tap_buf and the bank's bleed resistors; the text below gives the earlier runs that it names. The earlier two runs' figures are from the sign-off runs of ee9ae1b and b5a0427 (`.ci/run` in a fresh clone), which gave the same figures, and from `make loop-two-run` at tt and ff on the same tree, which gave them too; those of the whole loop are from `make loop` at tt, ss and ff on the cells of 452c461, whose flattened core is the same circuit. The PFD figures are from benches/pfd_gain.py (`make review-r12`, run with the new window before suppress became an input of the window NOR), the power by block from benches/power.py, and the ring and divider figures from their own benches. The sign-off run of ed9a4f4, on the cells with the ilfd's follower rail and the counter's registered terminal count, with vctrl's time constant fitted from the second vctrl trial alone, gave at tt 20 of 20 held, 3.952 MHz, readings of K within 3.2 % of each other, a period error of 17.50 ps, −25.72 dBc, 34.71 mW and a step comparison of 31.29 %, and at ff 20 of 20 held, 22.13 MHz from the settling fit (K 1.391, against 0.454 and 0.463 from the two steps), readings of K by charge within 3.6 %, 32.27 ps, −20.40 dBc, 40.68 mW and 30.66 %. The table's loop figures are still those of the tree of 49bc9ba. The noise budget and the layout are not built yet, and every row that is not met stands in `signoff/pending` with its reason.

| Held reference cycles after the step | 20 of 20 at tt (−10.35 ps) and ff (−1.79 ps); no band at ss | at least 20 | settling run, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic (ff started with the 80 ps aim) |
| Loop bandwidth, K fitted to the settling against the held error | 3.95 MHz at tt (K 0.248 from 57.5 ps a cycle off lock, its own settled error 0.78 ps from the held); 19.03 MHz at ff (K 1.196 from 128 ps off, the first two cycles clamped by the window); no band at ss | 3 to 5 MHz at tt, 1.9 to 8 MHz | settling run, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic |
| K from the settling run's +20 and −20 ps steps | 0.230 and 0.234 at tt, 0.438 and 0.449 at ff | | settling run, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic |
| K from the transistor run's vctrl moves against the PFD's errors | 0.241 at tt, 0.416 at ff (90 and 92 % of a comparison's charge reach vctrl within its cycle) | 0.12 to 0.5 | transistor run, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic |
| K from the pump bench's vctrl move a ps times the core's ring slope, and the model's K | blocks 0.243 at tt (210.8 µV/ps) and 0.446 at ff (252.3 µV/ps), model 0.246 and 0.465, so the readings of K lie 5.1 and 11.1 % apart | within 20 % of each other | loop bench, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic |
| Settled period error of the replaced cycle, trim at 0 | 17.17 ps at tt (band 7) and 31.88 ps at ff from the transistor run's fit, with 10.30 and 32.46 ps at clk_out over its last 5 cycles; 9.34 ps at tt and 31.81 ps at ff (whole loop on the cells of 452c461, held) | at most 4 ps | transistor run, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic; whole loop |
| Reference spur at 3.0 GHz | −25.89 dBc at tt, −20.51 dBc at ff; −33.2 dBc at tt (whole loop) | at most −35 dBc | transistor run, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic; whole loop, tt |
| Power at 3.0 GHz | 34.71 mW at tt, 40.67 mW at ff | at most 28 mW at tt | transistor run, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic |
| Model against transistors after the 20 ps step | 32.69 % at tt and 17.89 % at ff, the model with the core's ring, its replaced-edge sweep point by point and vctrl's lag, started at the transistor run's distance from lock | at most 20 % | transistor run and model, tt and ff, make loop-two-run on the tree of 49bc9ba, schematic |
| Trim DAC step and reach at the loop's I_cp | 33.59, 32.00, 35.08 nA a code; −33.9 to +33.2, −35.3 to +34.6, −33.2 to +32.4 ps at tt, ss, ff | about ±32 ps | pump, tt, ss and ff, PFD with its own clear, the tree of 49bc9ba, schematic |
| Held vctrl moved by the trim at −32 and +31 | at most 0.06 mV at tt, ss and ff | within 2 mV | pump, tt, ss and ff, pump biased from bias_beta, cells of 9b1051b, schematic |
| Current into vctrl from the held start, from 5 ns after the pump's release at 30 ns | at most 11.8, 13.4, 9.0 nA at tt, ss, ff; 1.45, 0.62, 2.71 fC in the release's first 5 ns | under 20 nA | pump --drift, tt, ss and ff, cells of ee9ae1b, schematic |
| Replaced edge after the reference, references 1 to 33 ps after the ring edge | 55.3 to 55.9 ps | | review-r1, tt |
| Move of the edges next to the replaced one, within ±50 ps | 31 ps (1.8 ps from −10 to +33 ps) | 0 | review-r1, tt |
| PFD gain against the free-running error, N = 24 and 27, codes from the core's own searches | 1.032 and 1.029 at tt; N = 30 stopped on the search's check in band 7; ss and ff not run | 0.9 to 1.1 | review-r12, tt, tree of 49bc9ba |
| Static PFD offset, N = 24 and 27 | 3.42 and 1.29 ps at tt | within ±12 ps | review-r12, tt, tree of 49bc9ba |
| Arm margin before and after, least of N = 24 and 27 | 186.5 ps, 695.3 ps at tt | at least 0 | review-r12, tt, tree of 49bc9ba |
| Held cycles with the trim at +20 codes | 20 of 20 (K = 0.32) | at least 20 | review-r6, tt |
| vctrl step on a suppressed cycle against one correction | 0.98 mV against 5.52 mV | at most one correction | review-r5, tt |
| Ring bands, lowest and highest | 1.98 to 3.70 GHz at tt, 1.78 to 2.90 GHz at ss, 2.25 to 4.62 GHz at ff | 2.4 and 3.0 GHz covered | ring --signoff, tt, ss and ff, tree of 49bc9ba |
| Least band overlap | 5.86 % at tt, 4.32 % at ss, 7.95 % at ff | at least 3 % | ring --signoff, tt, ss and ff, tree of 49bc9ba |
| Ring bench's deck against the core's own ring, chosen band at the ladder midpoint | −4.74 % at tt (band 5), −3.72 % at ss (band 0), −4.85 % at ff (band 10) | within 0.5 % | loop, sign-off run of 802fbf1 (warm-up band search against one ring bench point), tt, ss, ff |
| The ring with every block that loads it against the whole core, both held in the loop's band at the ladder midpoint | +0.0049 % at tt (band 7), −0.040 % at ss (band 0), −0.0086 % at ff (band 11) | within 0.5 % | review-r23 on the tree of 49bc9ba, outside sign-off, tt, ss, ff |
| The core stepped through the search's band codes against the same band held from its start | −0.0007 % at tt, −0.0004 % at ss, −0.0014 % at ff | within 0.1 % | review-r23 on the tree of 49bc9ba, outside sign-off, tt, ss, ff |
| The search's band trials against the core held in each band, largest | 0.071 % at tt, 0.239 % at ss (band 4), 0.021 % at ff | within 0.2 % | review-r23 on the tree of 49bc9ba, outside sign-off, tt, ss, ff |
| tap_buf's least Vce | 0.612 V at tt, 0.515 V at ss, 0.673 V at ff | at least 0.4 V | ring --signoff, tt, ss, ff, tree of 49bc9ba |
| Ring's frequency after a 0.2 V vctrl step in band 8, time constant | 2.20 ns at tt, 2.89 ns at ss, 1.62 ns at ff | about 1 ns | ring bench in the sign-off run of c29966d (stand-in deck), tt, ss, ff; now in `make ring`, outside sign-off |
| Temperature check, least margin of a band picked at −40 or 125 °C at the other (bands 0, 8, 15) | −6.29 % at tt, −5.57 % at ss, −7.41 % at ff | at least 0 | ring bench in the sign-off run of c29966d (stand-in deck), tt, ss, ff; now in `make ring`, outside sign-off |
| Fractional tuning slope, largest departure from its mean, bands 0 and 8 | 33.5 and 33.8 % at tt, 31.6 and 31.0 % at ss, 27.7 and 23.2 % at ff | within 25 % | ring-sweep, tt, ss, ff |
| PFD and pump charge gain, arm past the reset overlap, each phase's charge with the two zero-phase cycles after it | 0.343 fC/ps at tt (212.2 µV/ps), 0.371 fC/ps at ss (205.7 µV/ps), 0.359 fC/ps at ff (249.2 µV/ps) | | pump, tt, ss and ff, PFD with its own clear, the tree of 49bc9ba, schematic |
| Least divider lock margin from the whole core's own ring, bands 0, 8 and 15 at 0.6 and 1.8 V | 5.25 % at tt, 3.00 % at ss, 7.50 % at ff; at least 3 % at ss_passives_bcs, and at ss_cold 1.0 % below band 15 at 1.8 V | at least 3 % | divider in the sign-off runs of 6e09f77 and ed9a4f4 (tt, ss, ff; divider --signoff on the cells of fd1246f with 30 ns lock tests gave the same), and divider --quick on the cells of fd1246f (crossings) |
| Sites where the ilfd slips on the whole core's own ring, of 6 | 0 at tt, ss, ff, ss_cold and ss_passives_bcs | 0 | divider --signoff and --quick on the cells of fd1246f |
| Divider lock margin over 10 mismatch samples, band 0 at 1.8 V | at least 4.50 % in every sample (the one test a side), with core rings of 3.77 to 4.05 GHz | at least 3 % | divider_mc in the sign-off run of ed9a4f4, tt; the samples draw other mismatch than in the run of 6e09f77 (3.00 % in its sample 7), since the counter has more devices |
| Three times the ilfd's free-running rate against the whole core's own ring | −3.7 to +3.6 % at tt, −2.5 to +2.1 % at ss, −8.0 to +3.2 % at ff | within 1 % | the divider bench's free-running deck against the core rates of divider --signoff, cells of fd1246f, tt, ss, ff |
| ilfd and tap_buf power | 1.81 mW and 1.14 mW | 2.0 and 1.3 mW | divider's power run, tt, band 8 at 1.8 V, cells of fd1246f |
| Model lock, 3 ratios, and lock times | 3 ratios, 1.12 and 0.81 µs at tt with the pump held 64 cycles after enable; at ff the band search raises cal_fail; no fit at ss | 3 ratios, at most 3 µs | model, parameters from make blocks |
| Counter at each ratio's divided rate (0.8, 0.9 and 1.0 GHz) and 5 % above: the counts, the count after a swallow, the reset | right at tt, ss and ff and at the four crossing cases; at ss every ratio counts right up to at least 1.17 GHz | 8, 9 or 10, one short after a swallow | counter (benches/counter.spice) at tt, ss and ff in the sign-off run of ed9a4f4, and benches/counter.py at the crossings, on the cells with the registered terminal count, schematic; the clock raised at ss in scratch runs of the same deck at a 5 ps largest step, on a netlist equal to the schematic's |
| Least CML swing and HBT Vce in the ring | 304 mV, 0.505 V | 300 mV, 0.4 V | benches/ring.py, tt |

The ilfd is a time-scaled copy of the ring stage: a third of the stage's tail width on the same vbm and vbx, three of the ring's loads in series, one band bank a node pair with each switch three in series (ilfd_bank) and 6 fF fixed capacitors, so it swings as the ring does at a third of its current and sees its bank as the ring does at a third of its rate. Its stages hang one hv Vgs under vcc from a follower, so the injectors' overdrive from tap_buf's level follows their own threshold over corner, temperature and mismatch (doc/blocks.md, doc/failures.md). The divider figures come from benches/divider.py and benches/divider_mc.py on the schematic. Both time the whole core's own ring, free-running with the pump held, at each site in one run, and test lock on the divider's own deck from that rate.

The loop bench runs the controller's cold-start searches on the core's own ring in its warm-up. With the pump held, vctrl forced and suppress keeping the window shut, its control lines search the band at the ladder midpoint with five comparisons, as search_band makes them, and move vctrl in the chosen band to the start's aim by two secant steps; the bench then makes the choices again from the printed trials and fails where they differ. No ratio between decks is used, which the ff loop needed: the ratio taken at tt with the old tap_buf had started it 93.6 ps a cycle fast. In the sign-off run of 802fbf1 the same trials time the ring bench's deck 3.7 to 4.9 % slower than the core. `make review-r23` shows why: the core without its PFD and pump, which is the ring with every block that loads it, runs within 0.04 % of the whole core at tt, ss and ff when both are held in one band from their start, while the stand-in deck runs about 7 % under it at tt. The search's own trials once read up to 3.2 % low, because an off band switch left its capacitor's plate floating, and a run started from zero charged it to about 1.6 V where a band change left it at 0 V. Each plate now returns to vss through 25 kΩ, and `make review-r23` on the tree of 49bc9ba lands the core stepped through the search's codes within 0.0014 % of the band held from its start at tt, ss and ff, with the search's trials within 0.071 % at tt and 0.021 % at ff, and within 0.239 % at ss, where the trial in band 4 reads over the 0.2 % aimed at. The ring bench and the model's ring still use the stand-in deck, since the loaded deck finds no operating point and costs about 300 s a run from zero (ring_deck_agreement in `signoff/pending`). The bank's switches now turn off through 25 kΩ gate resistors, which leave no channel charge on the off capacitors. The ring bench now starts a point that finds no operating point from its forced nodes or a kick from the bias's own point with 1 GΩ shunts, which gives it every point at ff.

### The loop in two runs

The transistor run warms the core up for 160 ns with the pump held, vctrl forced and the window shut, searches the band at the ladder midpoint and moves vctrl to 3.0 GHz in the chosen band, then releases the pump for twelve reference cycles with the 20 ps step on edge 2. It checks that every cycle holds 30 clk_out edges and that the step's own correction has the right sign. Its start lies 10 to 40 ps a cycle from lock and vctrl reaches the ring through a 2.4 to 2.8 ns lag, so no figure is read from the next error. Each cycle's vctrl move is fitted against that cycle's PFD error and the one before, because about a quarter of a comparison's charge reaches vctrl only in the next cycle; the sum of the two slopes times the core's own ring slope gives K, the error at zero charge plus the ring's own error less the PFD's gives the period error that the loop settles to, and the spur follows from that period error. Both runs pull every node of bias_beta and the pump onto their operating point for the first 2 ns, from a .op of the two cells with the pump held at that corner and vctrl, run inside the same script (benches/held_point.py), because the product holds its pump for 64 reference cycles while the bias and the trim DAC settle. At tt the fit gives K = 0.258 and a zero-charge error of −8.44 ps, within 0.3 ps of the settling run's held −8.23 ps, and the ring's own error lies 3.41 ps from the PFD's, so the loop settles to a period error of 11.84 ps; clk_out's replaced cycle reads 5.94 ps, since the ring's own error still moves by about 1 ps a cycle at the end. At ff the fit gives K = 0.413 and −8.98 ps, and the ring's own error lies 24.47 ps from the PFD's, the mux path mismatch of R40, which gives 33.45 ps against 32.86 ps at clk_out. The ring's own error less the PFD's is read against the previous cycle's error at the zero-charge point, because the replaced edge carries part of each error into the next cycle (doc/failures.md).

Once the transistor run's first reference window has closed, it writes its warm-up, and the bench fits the settling run's behavioural blocks to it while the transistor run goes on. The ring's rate in the chosen band comes from the search's trials at their settled rates, vctrl's time constant from the second vctrl trial's frequency by period (the first also switches back from the far neighbour's band) and the first trial's settled rate with that time constant, and the ring's levels, the ilfd's and the counter's delays, levels and edges from the core's own divider. Each behavioural stage is a fast lag on its limited input, limited again and followed by a slow lag, and the mux blends the reference and the ring's edge through lags of their own. The bench sweeps the reference over seven offsets on the core's ring deck with the window timing of the core's first window, and fits the split between the two lags and the skew between the mux's two inputs to the replaced edge's curve from −5 to 50 ps (benches/replacement.py). In the sign-off run of 45962e0 the core's curve at tt has a slope of 0.070 and lies 2.68 ps from the reference at zero offset, and the fitted ring gives 0.043 and 2.70 ps; at ff 0.424 and −0.46 ps against 0.411 and −0.62 ps. The sweep drives sel and the reference from tanh sources through 500 Ω with 25 ps edges on both decks, where sel_gen's own window rises in 47 ps from 20 to 80 % at tt (benches/sel_gen.py at tt on the cells of ad628ae, schematic), so the fit is made at sharper select edges than the settling run meets (loop_two_run). sel_gen's divided-rate half, sel_retime, is behavioural with its tt timing, and its full-rate latches stay on transistors.

The settling run then warms up for 80 ns, starts 80 ps a cycle fast, takes +20 ps on edge 20 and −20 ps on edge 45, and counts its held cycles over edges 25 to 44. ngspice cuts trtol to 1 in any deck with XSPICE devices, as the settling run's behavioural dividers are, and the run sets it to 3; the transistor run keeps the default 7 (doc/failures.md). It holds 20 of 20 at −8.23 ps at tt and at −6.93 ps at ff. Its settling fit gives K = 0.279 at tt (4.44 MHz) and 0.438 at ff (6.97 MHz), with its own settled error 0.73 and 1.21 ps from the held error, inside the 2 ps test. The loop bench prints the readings of K by charge side by side: the transistor fit, the +20 and −20 ps steps, and the model, whose pump gain is the pump bench's vctrl move a picosecond and whose ring is the core's fitted curve, with the core's replaced-edge curve from the reference sweep point by point and the share of a correction that reaches the ring within its cycle (0.723 at tt and 0.758 at ff). With the pump bench biased from bias_beta and each compared phase followed by two zero-phase cycles (doc/failures.md), the readings agree within 2.6 % at tt (0.258, 0.254, 0.261, model 0.260, blocks 0.259) and 3.8 % at ff (0.413, 0.418, 0.425, model 0.430, blocks 0.428), so step_error_pct is given: 65.61 % at tt and 22.92 % at ff, over the 20 % of step_agreement (the sign-off run of 9b1051b and make loop-two-run on its tree, which gave the same, schematic). The model's own settling fit reads 0.198 at tt and 0.214 at ff against the run's 0.279 and 0.438: the settling run's behavioural mux does not follow a reference later than about 50 ps, where the core's sweep, which the model now follows, bends at the window's close. The settling run's PFD reads 9.13 ps (tt) and 7.33 ps (ff) above its ring's own error, where the core's reads 3.41 and 24.47 ps above it.

In the sign-off run of 9b1051b the loop bench took 1,698 s at tt (the transistor run 1,308 s, 764 s of them to the searches' end, and the settling run 919 s for 92,053 steps) and 2,007 s at ff (1,715 s, 977 s and 1,011 s for 93,834 steps), so ff is still over 30 minutes. In that of b5a0427 it took 2,067 s at tt (the transistor run 1,541 s, 924 s of them to the searches' end, and the settling run 1,124 s for 92,053 steps) and 2,499 s at ff (2,053 s, 1,177 s and 1,303 s for 93,834 steps), against 1,711 and 2,117 s in that of d49da50 with the pump started from zero. Neither is under the 30 minutes aimed at in that run, which shares the machine with the other benches; run alone side by side, tt took 1,811 s and ff 2,240 s (loop_two_run). The settling run starts only after the transistor run's searches, and every step of the transistor run is its largest, 6.67 ps, which a longer step can't shorten without moving the ring's rate: the core held in band 5 at tt runs 0.30 % faster at 6.67 ps and 0.90 % faster at 10 ps than at 4 ps (doc/failures.md). The settling run's pump and PFD take about 40 and 32 % of its step time (30 ns runs of the tt settling deck on the cells of db0ae46 with each block taken out, not kept in the tree, schematic).

### The whole loop

`make loop` runs the whole transistor loop from the searches' start: 42 reference cycles after the 160 ns warm-up, 595 ns in all. It was run once at tt, ss and ff side by side on the cells of 452c461, beside other runs. At tt (89,270 steps in 2,637 s) it starts 36.9 ps a cycle slow of 3.0 GHz, 70 ps off its lock point, settles with an overshoot to −20 ps, holds all 20 counted cycles at −7.75 ps in band 6, and gives a period error of 9.34 ps, a spur of −33.2 dBc and 34.73 mW. At ff (89,272 steps in 3,493 s) it holds 20 of 20 at −7.80 ps while the ring's own error between replacements is −32 ps, the mux path mismatch of R40, so the period error is 31.81 ps and the spur −21.1 dBc, at 40.71 mW. At ss the core's band 0 runs at 2.887 GHz at the ladder midpoint, so the bench stops after its band search. The fit against the held error fails its 2 ps test at tt, which leaves bandwidth_tt without a figure.

In the model the cold start fails at ff, because band 15 runs at 2.48 GHz at the ladder midpoint there, so the band search raises cal_fail as the plan asks. At ss the block fit stopped, because the PFD's pulses moved no net charge there; the PFD's own clear now gives the pump bench a gain at ss, and the fit has not been run again. The window closes about 124 ps after the rejected edge, and the reference sweep of `make review-r1` shows the replaced edge 55.3 to 55.9 ps after the reference from 1 to 33 ps. An earlier reference still moves the ring's next edge, because that edge then meets the window's close, so the sweep fails its ±50 ps bar and stands in `signoff/pending`.

### Power by block

benches/power.py runs the core of the tree of 49bc9ba at tt with the pump held (band 7, preset 89, on the schematic) and a 0 V meter on each block's supplies, which the product's core does not have, and averages the last three reference cycles. Its total is 34.43 mW. The lines are the plan's budget, grouped by the core's instances: osc_tail sits inside the ring's instance, and the divider's line joins the plan's tap_buf, ilfd and counter lines.

| Block | Power at tt | Budget line |
|---|---|---|
| Ring, mux, stages and osc_tail | 5.84 mW | 6.0 mW |
| Divider: tap_buf, ilfd, cml2cmos, tspc_div | 4.03 mW | 4.8 mW |
| bias_beta | 1.05 mW | 1.75 mW |
| sel_gen | 14.17 mW | 6.0 mW |
| ref_buf, pfd, sampler | 2.17 mW | 2.5 mW |
| pump | 1.55 mW | 1.5 mW |
| out_buf | 5.61 mW | 3.5 mW |
| Total | 34.43 mW | 26.1 mW without nipsy_ctrl (limit 28 mW) |

sel_gen runs its flop chain, clock followers and converters at full rate, and out_buf drives more than its 300 mV swing; both need the redesign that the plan gives them.

## Controller

nipsy_ctrl (rtl/nipsy_ctrl.sv) is the loop's controller in synthesisable SystemVerilog, clocked by the reference. It runs the start-up sequence, the band and preset searches, the window alignment, the sampler zeroing and the offset calibration, tracks the preset while locked, and keeps the codes of each ratio. doc/controller.md gives its ports, registers and sequences. A real-number model of the core (model/nipsy_model.sv) closes its loops in the Icarus testbench, with parameters typed from the tt block runs until `make blocks` fits them at every corner.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Failed testbench checks, 16 cases | 0 | 0 | `make logic`, model with tt parameters |
| cal_fail raised for a ring too slow in every band | 1 | 1 | `make logic` |
| Unknown outputs after reset | 0 | 0 | `make logic`, Icarus reset test |
| Ratios that lock and hold | 3 | 3 | `make model`, tt parameters |
| Lock time from stored codes, at start and after a ratio change | 1.12 µs, 0.81 µs | 3 µs | `make model`, tt parameters |

## Set-up

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog and `signoff` on the path. Two commands do the rest:

```
make loop     # the whole closed transistor loop at N = 30, typical corner (CORNER=ss or ff for others)
make test     # netlists from the schematics, the unit tests, the whole sign-off, and the pending list
```

`signoff` is the project's sign-off tool, and the project needs it. signoff judges every row of the specification at every corner from the benches in `signoff/nipsy.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in `signoff/pending`, which `make test` prints.

The last whole run on record, `.ci/run` on commit ed9a4f4 in a fresh clone with a read-only copy of the project's shared documents beside it, on 8 cores with an empty HOME, took 57.1 minutes of wall time (from the start of `.ci/run` in the clone to the last line of its log), over the 45 minutes aimed at, and ended SIGNOFF OPEN with exit status 0. It met lock_tran_tt (20 of 20), bandwidth_tt (3.952 MHz), band_low, band_overlap, divider_margin (5.25, 3.00 and 7.50 % at tt, ss and ff), divider_margin_mismatch (4.50 % in each of the ten samples, whose core rings run at 3.77 to 4.05 GHz), divider_core_lock (no slipping site at any corner), counter_modulus, counter_swallow and counter_reset (every ratio at its divided rate and 5 % above at tt, ss and ff) and the three logic rows (13 of 31 rows), the lock check passed, and the logic fault was caught. The ff loop bench ran both runs and held 20 of 20 (lock_tran stays open at ss, where no band reaches 3.0 GHz). 1116 unit tests passed and 2 are listed misses (xfail). Every other failing row and the band switch fault stand in `signoff/pending`. Each bench prints its own wall and CPU time as its last line under sign-off, and the table gives them beside the CPU line of the plan's Budgets and the time-out of one run; the counter bench is a plain deck, whose ngspice runs report their own time. They sum to 344.6 CPU-minutes against the 200 aimed at (420.5 in the run of 6e09f77). The logic bench prints no time line, and the faults, netlists, unit tests and set-up are not timed by bench. The longest run, the ff loop, used 39 % of its 140 minutes and the ff divider bench 38 % of its 110. The loop, the divider, divider_mc and the model bench are over their CPU lines (review_r58_cpu_lines).

| Bench | Wall time at tt, ss, ff | CPU time at tt, ss, ff | CPU-minutes | Budgets line | Time-out of one run |
|---|---|---|---|---|---|
| loop | 2,688, 686, 3,248 s (ss stops after the band search) | 3,526, 685, 4,273 s | 141.4 | 100 | 140 min |
| divider | 2,127, 2,282, 2,508 s | 1,909, 2,087, 2,379 s | 106.3 | 20 | 110 min |
| divider_mc | 324 to 564 s a sample, 10 samples at tt | 334 to 376 s a sample | 59.2 | 5 | 30 min |
| model | 285, 274, 317 s | 263, 271, 340 s | 14.6 | 8 | 40 min |
| ring | 196, 206, 181 s | 194, 203, 262 s | 11.0 | 25 | 30 min |
| counter | 6 runs a corner of 35 to 51 s each (ngspice's own time) | about the same | 12.2 | not in the Budgets | 10 min |
| pump | not run in sign-off, since no row reads it | | | 6 | 30 min |
| logic, faults, netlists, unit tests and set-up | | | not timed | 16 (logic and flow) | 10 min (logic) |
| Total | 57.1 minutes for the whole of `.ci/run` | | 344.6 for the benches | 200 | |

Under sign-off the block benches run at a lower priority than the loop bench, which sets the run's length.

## Make targets

| Target | What it runs |
|---|---|
| `make loop` | The whole closed transistor loop at N = 30 from the searches' start (benches/loop.py --whole), CORNER=tt, ss or ff, about 45 to 60 minutes on one thread |
| `make loop-two-run` | The sign-off's two runs at one corner, the transistor run and the settling run side by side (benches/loop.py), CORNER=tt, ss or ff, about 26 to 35 minutes |
| `make ring` | The ring bench at 0.6, 1.2 and 1.8 V with what sign-off leaves out: tuning, K_v, swing and Vce, the temperature check and the vctrl step (benches/ring.py) |
| `make review-r12` | The PFD gain, offset and arm margins with the pump held at N = 24, 27 and 30, each ratio's band and start from the core's own searches (benches/pfd_gain.py), CORNER=tt, ss or ff |
| `make review-r5`, `make review-r6` | The loop with one suppressed replacement, and with the trim forced to +20 codes |
| `make review-r4` | The divider at both vctrl ends of every band: the whole core's own ring at each, the ilfd's own rate, the lock margin searched from the core ring's rate, power and the counter (benches/divider.py), CORNER=tt, ss or ff |
| `make counter` | tspc_div at each ratio's divided rate and 5 % above, clocked through cml2cmos's output stage (benches/counter.py), CORNER=tt, ss, ff or a crossing case, about 3 minutes |
| `make review-r8` | The least swing and Vce of the ring and out_buf |
| `make review-r23` | The ring with every block that loads it against the whole core, the core stepped through the search's band codes against the band held from its start, and the search's trials against the core held in each band (benches/deck_agreement.py), CORNER=tt, ss or ff, about 30 to 40 minutes |
| `make ring-sweep` | Every band at five vctrl points, with each band's K_v at the search point and the fractional slope of bands 0 and 8 (benches/ring.py), CORNER=tt, ss or ff |
| `make logic` | The controller's testbench around the core model, and the reset test (benches/logic.py) |
| `make model` | The controller and the core model at N = 24, 27 and 30 (benches/model.py), CORNER=tt |
| `make test` | Netlists, the unit tests, the whole sign-off and the pending list |

The loop bench prints one line a reference cycle in each run with the PFD's error, the ring's own error (N times its mean period between replacements, less the reference period), the ring's period and vctrl, then its figures; each printed figure of the two runs carries its run's name, and only the rows' figures (held_cycles and bandwidth_mhz from the settling run, the others from the transistor run) carry none. You can read a finished whole loop again without ngspice, for example after a change to the measurements, with `SIGNOFF_CORNER=tt python3 benches/loop.py --from FOLDER LOG`, where FOLDER holds the run's loop.txt and loop.log and LOG is the bench's printout of that run.

The power by block comes from `python3 benches/power.py`. The targets `layout` and `datasheet` are not built yet and exit with a message.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf xschem schematics, one block each |
| spice/ | Hand-written levels above the leaves, and the behavioural blocks |
| benches/ | ngspice bench scripts and the measurement code |
| rtl/, model/, tb/ | The controller, the real-number core model, and their testbenches |
| tests/ | Unit tests of the measurement code, and the planted faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block ports, design review, design failures |

