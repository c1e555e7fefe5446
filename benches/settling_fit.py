"""Behavioural oscillator and dividers fitted to the core's warm-up"""

import numpy as np

import measure

TAUS = np.linspace(0.2e-9, 8e-9, 391)   # candidate vctrl time constants, 20 ps apart
SKIP = 0.7e-9                           # the band switch turns over in about 0.5 ns, and the period across it is disturbed
BAND_SKIP = 2e-9                        # after a band switch the ring's period stays disturbed for about 1.5 ns at ff
DISTINCT = 10e-3                        # vctrl points closer than this are one point


def exponential_settling(times, freqs, windows, taus=TAUS):
    """One time constant shared by several steps, and each step's settled frequency.

    times and freqs are a frequency track, windows lists (t_step, t_end) of
    steps whose frequency moves as f = f_end + b exp(-(t - t_step) / tau).
    For each candidate tau the line in (f_end, b) is fitted by least squares
    in every window, and the tau of least summed residual is kept. A best
    tau at either end of the candidates, a window with fewer than 8 points
    or a move under 0.05 % raises ValueError.
    """
    times = measure._times("times", times, least=3)
    freqs = measure._series("frequencies", freqs, least=3)
    measure._same_length(times=times, frequencies=freqs)
    taus = measure._series("time constants", taus, least=3)
    if not windows:
        raise ValueError("no step windows")

    picks = []
    for t_step, t_end in windows:
        inside = (times > t_step + SKIP) & (times <= t_end)
        if np.count_nonzero(inside) < 8:
            raise ValueError(f"{np.count_nonzero(inside)} points in the step at {t_step * 1e9:.2f} ns, need 8")
        picks.append((t_step, times[inside], freqs[inside]))

    # refuse a flat window before the fit, whose residuals are then rounding alone
    for t_step, _t, f in picks:
        if np.ptp(f) < 5e-4 * abs(float(np.mean(f))):
            raise ValueError(f"the frequency hardly moves after the step at {t_step * 1e9:.2f} ns, "
                             "no time constant to fit")

    # residual of each candidate
    residuals, fits = [], []
    for tau in taus:
        total, ends = 0.0, []
        for t_step, t, f in picks:
            basis = np.column_stack([np.ones_like(t), np.exp(-(t - t_step) / tau)])
            coefficients, *_ = np.linalg.lstsq(basis, f, rcond=None)
            total += float(np.sum((basis @ coefficients - f) ** 2))
            ends.append(coefficients)
        residuals.append(total)
        fits.append(ends)
    best = int(np.argmin(residuals))
    if best in (0, taus.size - 1):
        raise ValueError(f"the best time constant {taus[best] * 1e9:.2f} ns lies at the end of the "
                         f"{taus[0] * 1e9:.2f} to {taus[-1] * 1e9:.2f} ns searched")
    for (t_step, _t, _f), (end, move) in zip(picks, fits[best]):
        if abs(move) < 5e-4 * abs(end):
            raise ValueError(f"the frequency hardly moves after the step at {t_step * 1e9:.2f} ns, "
                             "no time constant to fit")
    return float(taus[best]), [float(end) for end, _move in fits[best]]


def settled_end(times, freqs, t_step, t_end, tau, skip=SKIP):
    """Settled frequency of one step whose time constant tau is known, from points after t_step + skip.

    f = f_end + b exp(-(t - t_step) / tau) is fitted by least squares in (f_end, b). A window with
    fewer than 8 points, a tau that is not a positive time or a move under 0.05 % raises ValueError.
    """
    times = measure._times("times", times, least=3)
    freqs = measure._series("frequencies", freqs, least=3)
    measure._same_length(times=times, frequencies=freqs)
    if not (np.isfinite(tau) and tau > 0):
        raise ValueError(f"time constant {tau!r} is not a positive time")
    inside = (times > t_step + skip) & (times <= t_end)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"{np.count_nonzero(inside)} points in the step at {t_step * 1e9:.2f} ns, need 8")
    t, f = times[inside], freqs[inside]
    basis = np.column_stack([np.ones_like(t), np.exp(-(t - t_step) / tau)])
    (end, move), *_ = np.linalg.lstsq(basis, f, rcond=None)
    if abs(move) < 5e-4 * abs(end):
        raise ValueError(f"the frequency hardly moves after the step at {t_step * 1e9:.2f} ns, "
                         "no time constant to fit")
    return float(end)


def rate_curve(points, v0):
    """Coefficients (fa, fb, fc) of f = fa + fb (v - v0) + fc (v - v0)^2 through (vctrl, Hz) points.

    Three distinct points give the parabola through them; points closer
    than DISTINCT count once, and two give a line. A curve that does not
    rise with vctrl at every point given raises ValueError.
    """
    kept = []
    for v, f in sorted((float(v), float(f)) for v, f in points):
        if not (np.isfinite(v) and np.isfinite(f) and f > 0):
            raise ValueError(f"vctrl point ({v}, {f}) is not a finite positive rate")
        if kept and v - kept[-1][0] < DISTINCT:
            continue
        kept.append((v, f))
    if len(kept) < 2:
        raise ValueError("fewer than two distinct vctrl points")
    v = np.array([p[0] for p in kept]) - v0
    f = np.array([p[1] for p in kept])
    coefficients = np.polyfit(v, f, min(2, len(kept) - 1))
    if coefficients.size == 2:
        coefficients = np.concatenate([[0.0], coefficients])
    fc, fb, fa = (float(x) for x in coefficients)
    if np.any(fb + 2 * fc * v <= 0):
        raise ValueError("the fitted rate does not rise with vctrl at every trial")
    return fa, fb, fc


def vctrl_for(rate, v0, target, low, high):
    """vctrl in low..high where the curve (fa, fb, fc) about v0 gives target, by bisection."""
    fa, fb, fc = rate

    def error(v):
        x = v - v0
        return fa + fb * x + fc * x * x - target

    if error(low) > 0 or error(high) < 0:
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside the fitted band's {low:.2f} to {high:.2f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if error(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def levels(signal):
    """High and low levels of a switching node, from its 98th and 2nd percentiles."""
    signal = measure._series("signal", signal, least=10)
    high, low = np.percentile(signal, [98, 2])
    if high - low <= 0:
        raise ValueError("the node does not switch")
    return float(high), float(low)


def delay_after(later, earlier, spread=5e-12):
    """Mean time from each edge of later back to the last edge of earlier before it.

    Fails when an edge has no earlier edge before it or the delays spread by
    more than `spread`, since a fixed delay can't then stand for them.
    """
    later = measure._times("later edges", later, least=2)
    earlier = measure._times("earlier edges", earlier, least=1)
    index = np.searchsorted(earlier, later) - 1
    if np.any(index < 0):
        later, index = later[index >= 0], index[index >= 0]
    if later.size < 2:
        raise ValueError("fewer than two edges follow an earlier edge")
    delays = later - earlier[index]
    if np.ptp(delays) > spread:
        raise ValueError(f"the delays spread by {np.ptp(delays) * 1e12:.1f} ps, over {spread * 1e12:.0f} ps")
    return float(np.mean(delays))


def edge_time(t, v, high, low):
    """Mean 20 to 80 % time of the rising edges of v between low and high, in s."""
    t = measure._times("time", t, least=3)
    v = measure._series("signal", v, least=3)
    measure._same_length(time=t, signal=v)
    span = high - low
    if span <= 0:
        raise ValueError("high must lie above low")
    starts = measure.edges(t, v, low + 0.2 * span)
    stops = measure.edges(t, v, low + 0.8 * span)
    times = []
    for start in starts:
        after = stops[stops > start]
        if after.size:
            times.append(after[0] - start)
    if not times:
        raise ValueError("no whole rising edge")
    return float(np.median(times))
