# Crossings

The three sign-off corners move every device group the same way. The crossing cases push one group against another, so that a block which only works because its errors cancel shows up. `make crossings` runs each block's shortest bench once at each case, outside sign-off, and leaves the logs in build/crossings/. The cases are defined in benches/spice.py.

| Case | MOS | HBT | res, cap | vdd, vddl | Temperature |
|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | 2.375 V, 1.14 V | −40 °C |
| ff_hot_low | ff | bcs | bcs | 2.375 V, 1.14 V | 125 °C |
| ss_passives_bcs | ss | wcs | bcs | 2.375 V, 1.14 V | 125 °C |
| ff_passives_wcs | ff | bcs | wcs | 2.625 V, 1.26 V | −40 °C |

## Results

All figures below come from the schematic, in one `make crossings` run on the cells of commit 9cbb096 (before the changes of this page's commit, which leave bias_beta, ref_buf and out_buf as they were). The ring figures are from `benches/ring.py --quick` (bands 0, 8 and 15 at three vctrl points), so they give the range but not the band overlap. The ring rows were run again on the cells of this page's commit, whose ring bench takes the bias's own point with 1 GΩ shunts as its third start: ss_passives_bcs, which found no operating point before, now gives its figures (two of its nine points needed the third start), and the other three cases gave the same figures as before.

| Block and figure | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Needed |
|---|---|---|---|---|---|
| bias_beta: tail unit | 103.0 uA | 129.0 uA | 128.0 uA | 107.0 uA | |
| bias_beta: I·R | 342 mV | 362 mV | 358 mV | 360 mV | at least 300 mV |
| bias_beta: start-up overshoot | 52.7 % | 48.0 % | 30.4 % | 190 % | |
| bias_beta: error of vbn 20 ns after the supply | −0.8 % | −5.6 % | −80 % | 2.2 % | |
| ring: lowest and highest frequency | 1.55 to 3.26 GHz | 2.61 to 4.20 GHz | 2.51 to 3.73 GHz | 1.55 to 3.54 GHz | 2.4 and 3.0 GHz covered |
| ring: least swing a side | 289 mV | 289 mV | 265 mV | 329 mV | at least 300 mV |
| ring: least HBT Vce | 0.577 V | 0.425 V | 0.465 V | 0.529 V | at least 0.4 V |
| ref_buf: CML swing | 393 mV | 332 mV | 325 mV | 395 mV | at least 300 mV |
| ref_buf: reference and ring path mismatch | 0.21 ps | 0.39 ps | 0.28 ps | 0.72 ps | |
| out_buf: least swing | no operating point | 439 mV | 426 mV | no operating point | |
| sampler | no operating point | no operating point | no operating point | no operating point | |
| sel_gen | bench out of date when run | bench out of date when run | bench out of date when run | bench out of date when run | |
| tspc_div: ratios counting right at their divided rate and 5 % above | 3 of 3 | 3 of 3 | 3 of 3 | 3 of 3 | 3 of 3 |

## bias_beta with its output limit

The output limit below was measured on the bias bench and is not in the cell, which stays as in commit a6c9416 (doc/failures.md, "Warm-up timed from the ring's start").

The bias bench (benches/bias.py) was run again at every case, one run at a time, on the schematic with the output limit and the counter reset, and on the cells of commit a6c9416 before them. The other benches of `make crossings` were not run again, so the table above still stands for them. The start-up figures are read 39 ns after the supply, before the bias has settled, and the operating point gives the settled values.

| Figure | Cells | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| Operating point found | before | yes | yes | yes | no |
| | with the limit | yes | yes | yes | yes |
| Settled tail unit | before | 101.52 uA | 122.85 uA | 120.29 uA | |
| | with the limit | 101.57 uA | 122.78 uA | 120.14 uA | 106.23 uA |
| Settled I·R | before | 337.0 mV | 345.1 mV | 336.8 mV | |
| | with the limit | 339.9 mV | 345.0 mV | 336.4 mV | 358.7 mV |
| Tail unit at 39 ns | before | 103.0 uA | 129.0 uA | 128.0 uA | 107.0 uA |
| | with the limit | 108.0 uA | 137.4 uA | 142.8 uA | 113.0 uA |
| Start-up overshoot | before | 52.7 % | 48.0 % | 30.4 % | 190 % |
| | with the limit | 19.2 % | 14.5 % | 0.5 % | 49.6 % |
| Error of vbn 20 ns after the supply | before | −0.8 % | −5.6 % | −80 % | 2.2 % |
| | with the limit | −8.4 % | −35.5 % | −81.8 % | 7.8 % |
| Overshoot after a 5 % load step | before | 33.4 % | 0.3 % | 0.3 % | 138 % |
| | with the limit | 0.3 % | 0.2 % | 0.2 % | 0.2 % |

The limit slows the start by 5 to 9 ns, so the 39 ns figures lie 5 to 12 % above the settled ones, against 1 to 6 % before.

### Operating points of the decks that start from one

Each bench's own deck, cut to a 20 ps transient, was run at the three corners and the four cases, once on the cells of commit a6c9416 and once with the limit and the counter reset. The ring deck was band 8 at vctrl 0.6, 1.2 and 1.8 V with its forced start (`.ic`), the sampler deck was its trim deck, and the divider deck was its free-running deck at band 8 and the same three vctrl points. The counter deck is tspc_div alone with its clock held at 0, half and full vddl through 500 Ω.

| Deck | Cells | tt | ss | ff | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|---|
| bias_beta alone | before | yes | yes | yes | yes | yes | yes | no |
| | with the limit | yes | yes | yes | yes | yes | yes | yes |
| ring, points of 3 | before | 3 | 3 | 2 | 3 | 1 | 0 | 0 |
| | with the limit | 2 | 1 | 1 | 3 | 1 | 1 | 3 |
| sampler | before | yes | no | no | no | no | no | no |
| | with the limit | yes | no | yes | no | no | no | no |
| out_buf | before | yes | yes | no | no | yes | yes | no |
| | with the limit | yes | yes | no | yes | yes | yes | no |
| divider, points of 3 | before, divided clock held | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| | with the reset | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| counter, clock levels of 3 | before | 2 | 1 | 1 | | | | |
| | with the reset | 3 | 3 | 3 | | | | |

Where the ring's forced start fails, the bench starts it with a current kick. Before the limit no start was found for two ss_passives_bcs points, and with it every point started one way or the other. The divider deck keeps the bias's own point as `.ic` and its 1 GΩ shunts (see the failure notes, "Divider deck from zero").

## Findings

- **ff_hot_low, ring.** Band 15 stays at 2.61 GHz or above, so the ring does not reach 2.4 GHz at fast, hot and low supply. Swing falls to 289 mV a side, under 300 mV. This case is not a sign-off row yet and is listed in `signoff/pending` (crossings).
- **ss_cold, ring.** Swing falls to 289 mV a side. The range covers 2.4 to 3.0 GHz.
- **ss_passives_bcs, ring.** Band 15 stays at 2.51 GHz or above, so the ring does not reach 2.4 GHz, and swing falls to 265 mV a side.
- **bias_beta start-up.** With the passives against the transistors, the bias loop starts slowly (vbn 82 % short 20 ns after the supply at ss_passives_bcs). The output limit brought the overshoot at ff_passives_wcs from 190 % to 50 %. The ring, sampler and out_buf benches start from a DC operating point with bias_beta in place, and ngspice still finds none at several cases, because a NaN in an HBT's self-heating on the first Newton attempt spoils every later method.
- **sel_gen bench.** benches/sel_gen.py still instantiates the sheet with its ports from before the window change, so ngspice rejects it at every case. The sel_gen crossings are not run.
- **tspc_div.** `python3 benches/counter.py` clocks the counter through cml2cmos's output stage at each ratio's own divided rate (0.8, 0.9 and 1.0 GHz) and 5 % above (schematic, on the cells with the terminal count registered one state ahead). Every ratio counts right at all four cases, with the swallow, the reset and a pulse one clock wide. Before the terminal count was registered, ratio 1 counted 8 at ss_cold and ss_passives_bcs, and ratio 2 counted 3 and 9 in turn at ss_cold and 11 at ss_passives_bcs at 1.05 GHz.
- **ss_cold and ss_passives_bcs, divider.** `benches/divider.py --quick --skip power,count` times the whole core's own ring, free-running with the pump held, at bands 0, 8 and 15 at 0.6 and 1.8 V, and tests lock 3 % either side of it on the divider's deck (schematic, on the cells of fd1246f, 3 um injectors and 6 fF capacitors, run with the 30 ns lock test). The ilfd holds three ring edges in every divided period at all six sites at both cases. At ss_passives_bcs three times its free-running rate lies 5.7 % under to 0.0 % over the core's ring, and it locks 3 % either side at all six sites. At ss_cold it lies 0.0 to 7.8 % over, and it locks 3 % either side at five sites; band 15 at 1.8 V, where it runs 7.8 % fast, locks 1.0 % below the ring but not 1.5 % below (scratch lock runs of the same deck), so the lock margin there is 1.0 % against 3 % (crossings in `signoff/pending`). cml2cmos does not switch at ss_cold in bands 0 and 8 (a divided clock of 0.70 GHz and more) nor at ss_passives_bcs in band 0 (1.17 GHz and more), though the ilfd locks there; where it switches its duty reaches 88 % at ss_cold and 85 % at ss_passives_bcs. The pump was not run at the cases.
