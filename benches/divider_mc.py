"""Divider lock margin with mismatch"""

import concurrent.futures
import os
import sys

import divider
import spice

TOP_BAND = 0
TOP_VCTRL = 1.8
# Lock tests in % of the divider's own rate, away from it, two at once and widest first.
# The impedance-scaled ilfd locks beyond 9 % at tt, and mismatch moves its rate by up to 11 %.
OFFSETS = ((12.0, 15.0), (6.0, 9.0), (3.0, 4.5))


def margin(f_ring, f_free, sign, offset):
    """Margin in % from the ring's rate to the divider's lock edge at offset % from its own rate.

    sign is +1 for the edge above the divider's rate and -1 for the edge below.
    """
    for name, value in (("ring rate", f_ring), ("divider rate", f_free)):
        if not value > 0 or value == float("inf"):
            raise ValueError(f"{name} {value!r} is not a positive frequency")
    if sign not in (1, -1):
        raise ValueError(f"sign {sign!r} is not 1 or -1")
    if not offset >= 0:
        raise ValueError(f"offset {offset!r} is not zero or positive")
    edge = 3 * f_free * (1 + sign * offset / 100)
    return 100.0 * sign * (edge / f_ring - 1)


def tight_side(f_ring, f_free):
    """Side of the ring's rate nearer the divider's lock edge: -1 where the divider runs fast."""
    if not f_ring > 0 or not f_free > 0:
        raise ValueError(f"rates {f_ring!r} and {f_free!r} must be positive")
    return -1 if 3 * f_free > f_ring else 1


def main():
    spice.behind_loop()
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"corner {spice.corner_name()}, seed {seed or 'none'}, band {TOP_BAND} vctrl {TOP_VCTRL}", flush=True)
    site = (TOP_BAND, TOP_VCTRL)

    # ring and divider rates at the top of the tuning range
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ring = pool.submit(divider.ring_frequency, *site)
        free = pool.submit(divider.free_running, *site)
        f_ring, ring_seconds = ring.result()
        f_free, _current, free_seconds = free.result()
    sign = tight_side(f_ring, f_free)
    print(f"ring {f_ring / 1e9:.4f} GHz ({ring_seconds:.1f} s), ilfd {f_free / 1e9:.4f} GHz "
          f"({free_seconds:.1f} s), 3 f_ilfd / f_ring {3 * f_free / f_ring:.4f}, "
          f"searching {'below' if sign < 0 else 'above'}", flush=True)

    def locked_at(offset):
        injection = 3 * f_free * (1 + sign * offset / 100)
        r = divider.lock_run(*site, injection)
        print(f"  {sign * offset:+.2f} % from the ilfd: {'locked' if r['locked'] else 'free'} "
              f"(drift {r['drift']:.3f}, period {r['period_ratio']:.4f}), {r['seconds']:.1f} s", flush=True)
        return r["locked"]

    # search the lock edge, two tests at a time
    best = 0.0
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for offsets in OFFSETS:
            held = dict(zip(offsets, pool.map(locked_at, offsets)))
            locked = [offset for offset, locks in held.items() if locks]
            if locked:
                best = max(locked)
                break
    print(f"lock edge at least {best:.2f} % {'below' if sign < 0 else 'above'} the ilfd's own rate")
    print(f"lock_margin_pct = {margin(f_ring, f_free, sign, best):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
