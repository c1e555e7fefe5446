"""Band and preset searches on the ring"""

import math
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pump  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

BANDS = 16
PRESETS = 128
MIDPOINT = 64
LADDER_DWELL = 500e-9
SETTLE = 4e-9
WINDOW = 3e-9

# The ring bench's deck loads each node with 15 fF, more than the core does, so its ring runs
# slower. The tt loop run at band 6 and preset 64 gave 3.0041 GHz in its warm-up (13.7 ps a
# cycle fast of 3.0 GHz) where this deck gives 2.8399 GHz. Every target is lowered by that
# ratio at every corner.
CORE_SPEED = 3.0041 / 2.8399

# The loop locks where its free-running ring is slow of N * f_ref by the reference path's
# excess over the ring path to the PFD. The same tt run started 102 ps a cycle fast of lock,
# which puts the lock at 88 ps a cycle slow. The start aims the core ring START_AIM faster.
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


def search_preset(frequency, target):
    """Highest ladder code that leaves the ring no faster than the target.

    A higher code raises vctrl and speeds the ring up, so a bit is kept while
    the ring is slow or on target.
    """
    target = _checked(target, "target")
    probe = frequency if isinstance(frequency, Probe) else Probe(frequency)

    # approximate the code
    code = 0
    bit = PRESETS // 2
    while bit:
        if probe(code | bit) <= target:
            code |= bit
        bit //= 2

    # check the end codes
    found = probe(code)
    if found < target and code == PRESETS - 1:
        raise OutOfRange(f"the ring stays slow of {target / 1e9:.4f} GHz up to preset {code}")
    if found > target and code == 0:
        raise OutOfRange(f"the ring stays fast of {target / 1e9:.4f} GHz down to preset 0")
    return code


def nearest_code(measured, target):
    """Code whose frequency, interpolated between measured codes, lies nearest the target."""
    target = _checked(target, "target")
    points = sorted((int(code), _checked(value, f"frequency at code {code}")) for code, value in measured.items())
    if len(points) < 2:
        raise ValueError("two or more measured codes are needed")
    codes = [code for code, _ in points]
    values = [value for _, value in points]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError("the measured frequencies do not rise with the code")

    # interpolate between the two measured codes around the target
    if target <= values[0]:
        low, high = 0, 1
    elif target >= values[-1]:
        low, high = len(points) - 2, len(points) - 1
    else:
        high = next(k for k, value in enumerate(values) if value >= target)
        low = high - 1
    slope = (values[high] - values[low]) / (codes[high] - codes[low])
    code = codes[low] + (target - values[low]) / slope
    return min(max(int(round(code)), 0), PRESETS - 1)


def drift(frequency, n, reference_period):
    """Excess of n ring periods over one reference period, in s."""
    return n / _checked(frequency, "frequency") - reference_period


class Ring:
    """Short ring transients at the corner, in build/run/codes/CORNER."""

    def __init__(self, ladder_zero, ladder_step):
        self.folder = spice.workdir("codes")
        self.ladder_zero = ladder_zero
        self.ladder_step = ladder_step
        self.runs = 0

    def vctrl(self, code):
        return self.ladder_zero + self.ladder_step * code

    def frequency(self, band, code):
        vctrl = self.vctrl(code)
        folder = self.folder / f"b{band:02d}_p{code:03d}"
        begun = time.time()

        # Start with the current kick first, because at ff the forced start of the ring bench
        # settles 0.7 % away from the kicked one and breaks the order of the codes. The forced
        # start remains for an operating point that fails with the kick, as at tt band 6.
        tran = f".tran 1p {ring.SETTLE + ring.WINDOW} 0 {ring.TMAX}"
        longer = f".tran 1p {SETTLE + WINDOW} 0 {ring.TMAX}"
        for kick in (True, False):
            text = ring.deck(band, vctrl, kick=kick)
            if tran not in text:
                raise spice.SimulationError("the ring deck's transient line has changed")
            try:
                spice.run(text.replace(tran, longer), folder, "ring")
                break
            except spice.SimulationError as error:
                if not kick:
                    raise
                print(f"codes: band {band} preset {code}: {error}; starting from forced nodes", flush=True)
        self.runs += 1

        data = spice.read_wrdata(folder / "ring.txt")
        n3 = data[:, 9] - data[:, 11]
        try:
            value = ring.frequency(data[:, 0], n3, SETTLE)
        except ValueError as error:
            raise spice.SimulationError(f"band {band} preset {code}: the ring stopped ({error})") from None
        print(f"codes: band {band:2d} preset {code:3d} ({vctrl:.3f} V): {value / 1e9:.4f} GHz, "
              f"{time.time() - begun:.1f} s", flush=True)
        return value


def measure_ladder():
    """Ladder taps at codes 0 and 127 with the pump held, from a short pump run."""
    folder = spice.workdir("codes") / "ladder"
    codes = [0, PRESETS - 1]
    text = pump.deck("preset ladder at the corner", "vup up 0 0\nvdn dn 0 0", len(codes) * LADDER_DWELL, 0.6,
                     hold_schedule=[(0, 1)],
                     preset_schedule=[(k * LADDER_DWELL, code) for k, code in enumerate(codes)], tmax=1e-9)
    spice.run(text, folder, "ladder")
    t, columns = pump.columns(spice.read_wrdata(folder / "data.txt"))
    bottom, top = (pump.value_at(t, columns[0], (k + 1) * LADDER_DWELL - 1e-9) for k in range(len(codes)))
    if not top > bottom:
        raise spice.SimulationError(f"ladder taps {bottom:.4f} V and {top:.4f} V do not rise with the code")
    return bottom, (top - bottom) / (PRESETS - 1)


def find(n, reference_period):
    """Band, preset and start preset at the corner, from short ring runs.

    Raises OutOfRange, with the best band's top frequency, when no band can
    reach n / reference_period.
    """
    target = n / reference_period
    bench_target = target / CORE_SPEED
    start_target = n / (reference_period + LOCK_DRIFT - START_AIM) / CORE_SPEED

    # measure the ladder
    ladder_zero, ladder_step = measure_ladder()
    print(f"codes: ladder {ladder_zero:.4f} V at preset 0, {ladder_step * 1e3:.3f} mV a step", flush=True)
    ring = Ring(ladder_zero, ladder_step)
    probe = Probe(ring.frequency)

    # search the band at the ladder midpoint
    print(f"codes: band search for {target / 1e9:.4f} GHz in the core, {bench_target / 1e9:.4f} GHz "
          f"on the ring alone, at preset {MIDPOINT}", flush=True)
    try:
        band = search_band(lambda code: probe(code, MIDPOINT), bench_target)
    except OutOfRange as error:
        middle = probe.results.get((0, MIDPOINT))
        if middle is None or middle > bench_target:
            raise
        top = probe(0, PRESETS - 1)
        raise OutOfRange(f"no band reaches {target / 1e9:.3f} GHz at preset {MIDPOINT}: band 0 gives "
                         f"{middle * CORE_SPEED / 1e9:.4f} GHz there and tops out at "
                         f"{top * CORE_SPEED / 1e9:.4f} GHz at preset {PRESETS - 1} in the core "
                         f"({middle / 1e9:.4f} and {top / 1e9:.4f} GHz on the ring alone), "
                         f"after {ring.runs} ring runs") from None

    # search the preset in that band
    preset = search_preset(lambda code: probe(band, code), bench_target)

    # choose the start on the fast side of lock
    measured = {code: value for (b, code), value in probe.results.items() if b == band}
    start = nearest_code(measured, start_target)
    start_drift = drift(probe(band, start) * CORE_SPEED, n, reference_period)
    print(f"codes: band {band}, preset {preset}, start preset {start} with {start_drift * 1e12:.1f} ps a cycle "
          f"free-running, about {(LOCK_DRIFT - start_drift) * 1e12:.0f} ps fast of lock, "
          f"{ring.runs} ring runs", flush=True)
    return dict(band=band, preset=preset, start=start, vctrl=ring.vctrl(start), runs=ring.runs)
