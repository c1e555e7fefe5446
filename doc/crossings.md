# Crossings

The three sign-off corners move every device group the same way. The crossing cases push one group against another, so that a block which only works because its errors cancel shows up. `make crossings` runs each block's shortest bench once at each case, outside sign-off, and leaves the logs in build/crossings/. The cases are defined in benches/spice.py.

| Case | MOS | HBT | res, cap | vdd, vddl | Temperature |
|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | 2.375 V, 1.14 V | −40 °C |
| ff_hot_low | ff | bcs | bcs | 2.375 V, 1.14 V | 125 °C |
| ss_passives_bcs | ss | wcs | bcs | 2.375 V, 1.14 V | 125 °C |
| ff_passives_wcs | ff | bcs | wcs | 2.625 V, 1.26 V | −40 °C |

## Results

All figures below come from the schematic, in one `make crossings` run on the cells of commit 9cbb096 (before the changes of this page's commit, which leave bias_beta, ref_buf and out_buf as they were). The ring figures are from `benches/ring.py --quick` (bands 0, 8 and 15 at three vctrl points), so they give the range but not the band overlap.

| Block and figure | ss_cold | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Needed |
|---|---|---|---|---|---|
| bias_beta: tail unit | 103.0 uA | 129.0 uA | 128.0 uA | 107.0 uA | |
| bias_beta: I·R | 342 mV | 362 mV | 358 mV | 360 mV | at least 300 mV |
| bias_beta: start-up overshoot | 52.7 % | 48.0 % | 30.4 % | 190 % | |
| bias_beta: error of vbn 20 ns after the supply | −0.8 % | −5.6 % | −80 % | 2.2 % | |
| ring: lowest and highest frequency | 1.55 to 3.26 GHz | 2.61 to 4.20 GHz | no operating point | 1.55 to 3.54 GHz | 2.4 and 3.0 GHz covered |
| ring: least swing a side | 289 mV | 289 mV | | 329 mV | at least 300 mV |
| ring: least HBT Vce | 0.577 V | 0.425 V | | 0.529 V | at least 0.4 V |
| ref_buf: CML swing | 393 mV | 332 mV | 325 mV | 395 mV | at least 300 mV |
| ref_buf: reference and ring path mismatch | 0.21 ps | 0.39 ps | 0.28 ps | 0.72 ps | |
| out_buf: least swing | no operating point | 439 mV | 426 mV | no operating point | |
| sampler | no operating point | no operating point | no operating point | no operating point | |
| sel_gen | bench out of date when run | bench out of date when run | bench out of date when run | bench out of date when run | |

## Findings

- **ff_hot_low, ring.** Band 15 stays at 2.61 GHz or above, so the ring does not reach 2.4 GHz at fast, hot and low supply. Swing falls to 289 mV a side, under 300 mV. This case is not a sign-off row yet and is listed in `signoff/pending` (crossings).
- **ss_cold, ring.** Swing falls to 289 mV a side. The range covers 2.4 to 3.0 GHz.
- **bias_beta start-up.** With the passives against the transistors, the bias loop either starts slowly (vbn 80 % short 20 ns after the supply at ss_passives_bcs) or overshoots by 190 % (ff_passives_wcs). The ring, sampler and out_buf benches start from a DC operating point with bias_beta in place, and ngspice finds none at several cases (it stops at the first time point in bias_beta's HBTs). The bias loop's compensation must be checked at these cases before the corners count as closed.
- **sel_gen bench.** benches/sel_gen.py still instantiates the sheet with its ports from before the window change, so ngspice rejects it at every case. The sel_gen crossings are not run.
- **Not run.** The divider and the pump were not run at the crossing cases, because their benches changed while the cases ran.
