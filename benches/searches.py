"""Band and preset searches, the reference for the searches that the loop deck runs on the core"""

import math


BANDS = 16
PRESETS = 128
MIDPOINT = 64

# preset ladder, measured on the pump bench at tt
LADDER_ZERO = 0.6045
LADDER_STEP = (1.7971 - 0.6045) / 127
V_MID = LADDER_ZERO + LADDER_STEP * MIDPOINT

# The loop locks where its free-running ring is slow of N * f_ref by the reference path's
# excess over the ring path to the PFD. A tt run started 102 ps a cycle fast of lock, which put
# the lock at 88 ps a cycle slow. The loop's start aims the core's ring START_AIM faster.
LOCK_DRIFT = 88e-12
START_AIM = 65e-12


class OutOfRange(Exception):
    pass


def _checked(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be a positive finite frequency, not {value!r}")
    return value


class Probe:
    """A frequency function with its results kept, so no code is measured twice."""

    def __init__(self, frequency):
        if not callable(frequency):
            raise ValueError("frequency must be callable")
        self.frequency = frequency
        self.results = {}

    def __call__(self, *point):
        if point not in self.results:
            self.results[point] = _checked(self.frequency(*point), f"frequency at {point}")
        return self.results[point]


def search_band(frequency, target):
    """Band whose frequency at the ladder midpoint lies nearest the target.

    Successive approximation keeps a bit while the ring is fast, because a
    higher band is slower. The result is then checked and its neighbour on
    the far side of the target measured, and the nearer of the two kept.
    """
    target = _checked(target, "target")
    probe = frequency if isinstance(frequency, Probe) else Probe(frequency)

    # approximate the band
    band = 0
    bit = BANDS // 2
    while bit:
        if probe(band | bit) > target:
            band |= bit
        bit //= 2

    # check the end codes
    found = probe(band)
    if found > target and band == BANDS - 1:
        raise OutOfRange(f"the ring is faster than {target / 1e9:.4f} GHz even in band {band}")
    if found < target and band == 0:
        raise OutOfRange(f"no band reaches {target / 1e9:.4f} GHz, band 0 gives {found / 1e9:.4f} GHz")
    if found == target:
        return band

    # keep the nearer neighbour
    neighbour = band + 1 if found > target else band - 1
    if abs(probe(neighbour) - target) < abs(found - target):
        return neighbour
    return band
