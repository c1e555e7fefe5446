"""Divider lock margin with mismatch"""

import concurrent.futures
import os
import sys

import divider
import spice

SITE = (0, 1.8)
# One site and no band step: the ring is within 0.05 % of its rate 30 ns after the held start (tt)
WARMUP = 30e-9
# Lock tests in % from the core ring's rate on each side: one at 4.5 %, and where that fails, one at the
# specification's 3 % and halving below it
FIRST = 4.5
BAR = 3.0
RESOLUTION = 1.5


def main():
    spice.behind_loop()
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"corner {spice.corner_name()}, seed {seed or 'none'}, band {SITE[0]} vctrl {SITE[1]}", flush=True)

    # the sample's own core ring at the top of the tuning range
    rates, seconds = divider.core_rates([SITE], warmup=WARMUP)
    f_ring, held = rates[SITE]
    print(f"core ring {f_ring / 1e9:.4f} GHz, its ilfd {'locked' if held else 'slipping'} ({seconds:.1f} s)",
          flush=True)
    # the sample's own ring rate beside the margin, whose search steps can give every sample the same figure
    print(f"core_ring_ghz = {f_ring / 1e9:.4f}", flush=True)
    if not held:
        print("the ilfd slips on the core's own ring, so it has no margin")
        print("lock_margin_pct = 0.00")
        return 0

    def locked_at(sign, offset):
        r = divider.lock_run(*SITE, f_ring * (1 + sign * offset / 100))
        print(f"  {sign * offset:+.2f} % from the core ring: {'locked' if r['locked'] else 'free'} "
              f"(drift {r['drift']:.3f}, period {r['period_ratio']:.4f}), {r['seconds']:.1f} s", flush=True)
        return r["locked"]

    # each side at FIRST, and below it only where it fails, the two sides at once
    def side(sign):
        if locked_at(sign, FIRST):
            return FIRST
        return divider.search_below(lambda offset: locked_at(sign, offset), FIRST, first=BAR, resolution=RESOLUTION)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        above, below = pool.map(side, (1, -1))
    print(f"margin above {above:.2f} %, below {below:.2f} %, searched up to {FIRST:.1f} %")
    print(f"lock_margin_pct = {min(above, below):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
