"""Loop measurements"""

import numpy as np


def _series(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} values, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _times(name, values, least=1):
    array = _series(name, values, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def _span(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive time")
    return value


def _pulse_counts(name, values):
    array = _series(name, values)
    if np.any(array < 0):
        raise ValueError(f"{name} holds negative values")
    return array


def edges(t, v, level=0.0, rising=True):
    """Crossing times of a sampled waveform, interpolated between samples."""
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2)
    _same_length(time=t, waveform=v)

    # find crossings
    s = v - level
    if rising:
        index = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        index = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]

    # interpolate between samples
    fraction = s[index] / (s[index] - s[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def period(edge_times):
    """Mean period of an edge train, from a straight-line fit."""
    edge_times = _times("edges", edge_times, least=2)
    index = np.arange(edge_times.size)
    return float(np.polyfit(index, edge_times, 1)[0])


def sample(t, v, at):
    """Waveform values at the given times, linearly interpolated."""
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2)
    _same_length(time=t, waveform=v)
    at = _series("sample times", at)
    if at.min() < t[0] or at.max() > t[-1]:
        raise ValueError("sample times lie outside the waveform")
    return np.interp(at, t, v)


def pfd_errors(ref_edges, ring_edges, ref_period=None):
    """Ring-side PFD input edge less the reference-side one, per reference edge.

    A reference edge with no ring-side edge within half a reference period
    gives NaN.
    """
    ref_edges = _times("reference edges", ref_edges)
    ring_edges = _times("ring-side edges", ring_edges)
    if ref_period is None:
        if ref_edges.size < 2:
            raise ValueError("one reference edge needs ref_period")
        ref_period = float(np.median(np.diff(ref_edges)))

    # pick nearest ring-side edge
    after = np.clip(np.searchsorted(ring_edges, ref_edges), 1, ring_edges.size - 1)
    before = after - 1
    if ring_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        pick_before = np.abs(ring_edges[before] - ref_edges) <= np.abs(ring_edges[after] - ref_edges)
        nearest = np.where(pick_before, before, after)
    error = ring_edges[nearest] - ref_edges
    error[np.abs(error) > ref_period / 2] = np.nan
    return error


def counted_cycles(ref_count, step_edge, count=20, settle=5):
    """Reference cycles that the loop figures count.

    Cycle k is the one that ends at reference edge k. The counted cycles are
    the last `count` that start `settle` or more cycles after the step's
    first edge, so fewer are counted when the run is short.
    """
    if ref_count < 2:
        raise ValueError("fewer than two reference edges")
    if not 0 <= step_edge < ref_count:
        raise ValueError(f"step edge {step_edge} outside 0..{ref_count - 1}")
    first = max(step_edge + settle, 1)
    return np.arange(max(first, ref_count - count), ref_count)


def _clock_delay(ref_edges, clk_edges, delay):
    if delay is not None:
        return float(delay)
    after = np.searchsorted(clk_edges, ref_edges)
    valid = after < clk_edges.size
    if not np.any(valid):
        raise ValueError("no clk_out edge follows a reference edge")
    return float(np.median(clk_edges[after[valid]] - ref_edges[valid]))


def replaced_edges(ref_edges, clk_edges, delay=None):
    """Index of the clk_out edge that carries each reference edge.

    The expected edge is the reference edge plus the mux-to-output delay,
    which by default is the median wait from a reference edge to the next
    clk_out edge. An edge more than half a clock period from the expected
    time gives -1.
    """
    ref_edges = _times("reference edges", ref_edges)
    clk_edges = _times("clk_out edges", clk_edges, least=2)
    delay = _clock_delay(ref_edges, clk_edges, delay)
    clk_period = float(np.median(np.diff(clk_edges)))
    expected = ref_edges + delay
    after = np.clip(np.searchsorted(clk_edges, expected), 1, clk_edges.size - 1)
    before = after - 1
    pick_before = np.abs(clk_edges[before] - expected) <= np.abs(clk_edges[after] - expected)
    nearest = np.where(pick_before, before, after)
    nearest[np.abs(clk_edges[nearest] - expected) > clk_period / 2] = -1
    return nearest


def edge_counts(ref_edges, clk_edges, delay=None):
    """clk_out edges in each reference cycle, cycle k ending at reference edge k.

    Each cycle's boundaries are moved by the mux-to-output delay less half a
    clock period, so no clk_out edge lies near a boundary. Entry 0 is -1.
    """
    ref_edges = _times("reference edges", ref_edges, least=2)
    clk_edges = _times("clk_out edges", clk_edges, least=2)
    delay = _clock_delay(ref_edges, clk_edges, delay)
    clk_period = float(np.median(np.diff(clk_edges)))
    bounds = np.searchsorted(clk_edges, ref_edges + delay - clk_period / 2)
    return np.concatenate([[-1], np.diff(bounds)])


def pump_pulses(t, v_up, v_dn, level, ref_edges, before=None, after=None):
    """UP and DN pulses at the pump around each reference edge at the PFD.

    Each reference edge owns the window from `before` ahead of it to `after`
    past it, both half the spacing to the neighbouring edge by default. The
    result holds, per reference edge, the number of rising edges of each
    signal in its window ("up", "dn") and the summed width of those pulses
    ("up_width", "dn_width"). A pulse still high when the waveform ends has
    NaN width.
    """
    t = _times("time", t, least=2)
    v_up = _series("UP waveform", v_up, least=2)
    v_dn = _series("DN waveform", v_dn, least=2)
    _same_length(time=t, up=v_up, dn=v_dn)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("threshold is not finite")
    ref_edges = _times("reference edges", ref_edges)
    if ref_edges.min() < t[0] or ref_edges.max() > t[-1]:
        raise ValueError("reference edges lie outside the waveform")

    # bound each reference edge's window
    if (before is None or after is None) and ref_edges.size < 2:
        raise ValueError("one reference edge needs before and after")
    middles = (ref_edges[:-1] + ref_edges[1:]) / 2
    if before is None:
        lower = np.concatenate([[ref_edges[0] - (middles[0] - ref_edges[0])], middles])
    else:
        lower = ref_edges - _span("before", before)
    if after is None:
        upper = np.concatenate([middles, [ref_edges[-1] + (ref_edges[-1] - middles[-1])]])
    else:
        upper = ref_edges + _span("after", after)
    if np.any(lower[1:] < upper[:-1]):
        raise ValueError("windows of neighbouring reference edges overlap")

    # count and time the pulses in each window
    result = {}
    for name, v in (("up", v_up), ("dn", v_dn)):
        rises = edges(t, v, level, rising=True)
        falls = edges(t, v, level, rising=False)
        following = np.searchsorted(falls, rises, side="right")
        widths = np.full(rises.size, np.nan)
        ended = following < falls.size
        widths[ended] = falls[following[ended]] - rises[ended]
        first = np.searchsorted(rises, lower)
        last = np.searchsorted(rises, upper)
        result[name] = last - first
        result[f"{name}_width"] = np.array([widths[i:j].sum() for i, j in zip(first, last)])
    return result


def held(ref_edges, in_window, clk_edges, pfd_error, up_pulses, dn_pulses, n, cycles, delay=None,
         tolerance=5e-12):
    """Which of the given cycles were held in lock.

    A cycle is held when the reference edge that ends it fell inside the mux
    window, the ring gave exactly n clk_out edges in it, an UP and a DN pulse
    reached the pump for the comparison that ends it, and its PFD error lies
    within `tolerance` of the mean error of the cycles that pass the other
    tests. in_window, pfd_error, up_pulses and dn_pulses have one entry per
    reference edge; the pulse entries are counts or widths, zero for none,
    as pump_pulses gives them.
    """
    ref_edges = _times("reference edges", ref_edges, least=2)
    in_window = np.asarray(in_window)
    pfd_error = np.asarray(pfd_error, dtype=float)
    if in_window.ndim != 1 or pfd_error.ndim != 1:
        raise ValueError("in_window and pfd_error must be one-dimensional")
    up_pulses = _pulse_counts("UP pulses", up_pulses)
    dn_pulses = _pulse_counts("DN pulses", dn_pulses)
    _same_length(reference_edges=ref_edges, in_window=in_window, pfd_error=pfd_error,
                 up_pulses=up_pulses, dn_pulses=dn_pulses)
    cycles = np.asarray(cycles, dtype=int)
    if cycles.ndim != 1:
        raise ValueError("cycles must be one-dimensional")
    if cycles.size and (cycles.min() < 1 or cycles.max() >= ref_edges.size):
        raise ValueError("a cycle index lies outside 1..edges-1")

    # check replacement, edge count and pump pulses
    counts = edge_counts(ref_edges, clk_edges, delay)
    candidate = (in_window[cycles].astype(bool) & (counts[cycles] == n) & np.isfinite(pfd_error[cycles])
                 & (up_pulses[cycles] > 0) & (dn_pulses[cycles] > 0))
    if not np.any(candidate):
        return candidate

    # compare with the standing error
    mean = pfd_error[cycles][candidate].mean()
    with np.errstate(invalid="ignore"):
        near = np.abs(pfd_error[cycles] - mean) <= tolerance
    return candidate & near


def held_cycles(ref_edges, in_window, clk_edges, pfd_error, up_pulses, dn_pulses, n, cycles, delay=None,
                tolerance=5e-12):
    """Number of held cycles among the given ones."""
    return int(np.count_nonzero(held(ref_edges, in_window, clk_edges, pfd_error, up_pulses, dn_pulses, n,
                                     cycles, delay, tolerance)))


def settling_fit(errors, held_error, skip=2):
    """Loop gain K of a settling PFD error sequence, and the settled error that the sequence itself gives.

    errors holds one PFD error per reference cycle and held_error the mean
    error of the held stretch, both in seconds. The first `skip` cycles are
    left out. K is the least-squares slope through the origin of
    e[k+1] - held_error = (1 - K)(e[k] - held_error), and the sequence's own
    settled error comes from a free line e[k+1] = a e[k] + b, as b / (1 - a).
    A sequence that does not settle, with K outside 0..2, raises ValueError.
    """
    errors = _series("PFD errors", errors, least=skip + 4)[skip:]
    held_error = float(held_error)
    if not np.isfinite(held_error):
        raise ValueError("held error is not finite")
    scale = max(np.max(np.abs(errors)), abs(held_error))

    # fit against the held error
    before, after = errors[:-1] - held_error, errors[1:] - held_error
    if np.sum(before * before) <= (1e-9 * scale) ** 2 * before.size:
        raise ValueError("PFD errors sit at the held error, no loop gain to fit")
    k = 1 - np.sum(before * after) / np.sum(before * before)
    if not 0 < k < 2:
        raise ValueError(f"loop gain {k:.3g} lies outside 0..2, the error does not settle")

    # fit a free line for the sequence's own settled error
    before, after = errors[:-1], errors[1:]
    if np.ptp(before) <= 1e-9 * scale:
        raise ValueError("PFD errors do not change, no settled error to fit")
    spread = before - before.mean()
    slope = np.sum(spread * (after - after.mean())) / np.sum(spread * spread)
    if abs(1 - slope) < 1e-6:
        raise ValueError("PFD errors drift without settling, no settled error to fit")
    own = (after.mean() - slope * before.mean()) / (1 - slope)
    return float(k), float(own)


def loop_gain(errors, held_error, skip=2, tolerance=2e-12):
    """Loop gain K of a settling PFD error sequence against the held error.

    As settling_fit, and a sequence whose own settled error lies more than
    `tolerance` from the held error raises ValueError, since it has not
    settled toward the error that the loop then holds.
    """
    k, own = settling_fit(errors, held_error, skip)
    if abs(own - float(held_error)) > tolerance:
        raise ValueError(f"the settling's own settled error {own * 1e12:.1f} ps lies "
                         f"{abs(own - held_error) * 1e12:.1f} ps from the held {held_error * 1e12:.1f} ps")
    return k


def bandwidth_mhz(k, f_ref=100e6):
    """Loop bandwidth K f_ref / 2 pi, in MHz."""
    k = float(k)
    f_ref = float(f_ref)
    if not 0 < k < 2:
        raise ValueError(f"loop gain {k!r} lies outside 0..2")
    if not np.isfinite(f_ref) or f_ref <= 0:
        raise ValueError(f"reference rate {f_ref!r} is not a positive frequency")
    return k * f_ref / (2 * np.pi) / 1e6


def step_error_pct(transistor, model, first=2, count=20):
    """Largest difference of two phase-step responses, as a share of the model's second-cycle error, in %.

    Both sequences hold one PFD error per reference cycle, in the same unit,
    index 0 being the edge that carries the step. No settled error is
    subtracted, so both must come from the same start. Cycles first to
    first + count - 1 are compared. The error on the step's own edge equals
    the step whatever the loop gain, so the comparison starts at the second
    cycle after it.
    """
    transistor = _series("transistor step response", np.asarray(transistor, dtype=float)[: first + count],
                         least=first + count)
    model = _series("model step response", np.asarray(model, dtype=float)[: first + count], least=first + count)
    if model[first] == 0:
        raise ValueError(f"the model's error {first} cycles after the step is zero, nothing to scale by")
    difference = np.abs(transistor[first:] - model[first:])
    return float(100 * difference.max() / abs(model[first]))


def period_errors(ref_edges, clk_edges, n, cycles, delay=None):
    """Replaced period less the mean of the cycle's other n-1 periods, per cycle.

    The replaced period ends at the clk_out edge that carries the reference
    edge ending cycle k.
    """
    if n < 2:
        raise ValueError("n must be at least 2")
    ref_edges = _times("reference edges", ref_edges)
    clk_edges = _times("clk_out edges", clk_edges, least=n + 1)
    cycles = np.asarray(cycles, dtype=int)
    if cycles.ndim != 1 or cycles.size == 0:
        raise ValueError("no cycles to measure")
    if cycles.min() < 0 or cycles.max() >= ref_edges.size:
        raise ValueError("a cycle index lies outside the reference edges")

    carriers = replaced_edges(ref_edges, clk_edges, delay)[cycles]
    if np.any(carriers < n):
        raise ValueError("a counted cycle lacks its clk_out edges")
    replaced = clk_edges[carriers] - clk_edges[carriers - 1]
    others = (clk_edges[carriers - 1] - clk_edges[carriers - n]) / (n - 1)
    return replaced - others


def free_periods(ref_edges, clk_edges, n, delay=None):
    """Mean clk_out period of the n - 1 cycles before each replaced one, per reference edge.

    These are the ring's own periods between replacements. A reference edge
    whose replaced edge is not found, or that has fewer than n clk_out
    edges before it, gives NaN.
    """
    if n < 2:
        raise ValueError("n must be at least 2")
    ref_edges = _times("reference edges", ref_edges)
    clk_edges = _times("clk_out edges", clk_edges, least=2)
    carriers = replaced_edges(ref_edges, clk_edges, delay)
    periods = np.full(ref_edges.size, np.nan)
    found = carriers >= n
    periods[found] = (clk_edges[carriers[found] - 1] - clk_edges[carriers[found] - n]) / (n - 1)
    return periods


def ring_errors(ref_edges, clk_edges, n, ref_period, delay=None):
    """The ring's own error per reference edge, n times its free period less the reference period."""
    return n * free_periods(ref_edges, clk_edges, n, delay) - _span("reference period", ref_period)


def tuning_slope(periods, vctrl):
    """Slope of the ring's period against vctrl, from a straight-line fit, in s/V."""
    periods = _series("periods", periods, least=3)
    vctrl = _series("vctrl", vctrl, least=3)
    _same_length(periods=periods, vctrl=vctrl)
    if np.ptp(vctrl) <= 1e-6:
        raise ValueError("vctrl does not move, no tuning slope to fit")
    return float(np.polyfit(vctrl, periods, 1)[0])


def step_gain(vctrl_step, slope, n, error):
    """Loop gain K from one correction of vctrl.

    vctrl_step is the change of vctrl across a reference edge, slope the
    ring's period against vctrl in s/V, and error the PFD error that the
    edge corrected, less the held error, in s. The correction moves the
    ring's error by n * slope * vctrl_step, which is -K times error.
    """
    vctrl_step, slope, error = float(vctrl_step), float(slope), float(error)
    if not all(np.isfinite([vctrl_step, slope, error])):
        raise ValueError("vctrl step, tuning slope and error must be finite")
    if n < 1:
        raise ValueError("n must be at least 1")
    if slope == 0:
        raise ValueError("the ring's period does not follow vctrl")
    if error == 0:
        raise ValueError("no error to correct")
    return -n * slope * vctrl_step / error


def ref_spur_dbc(clk_edges, n):
    """Reference sideband of clk_out from its edge times, in dBc.

    The edges are cut to a whole number of reference cycles, their phase
    deviation from a straight-line fit is taken at each edge, and the level
    is that of its Fourier coefficient at one cycle in n edges.
    """
    clk_edges = _times("clk_out edges", clk_edges, least=2 * n)
    clk_edges = clk_edges[: (clk_edges.size // n) * n]
    index = np.arange(clk_edges.size)
    slope, offset = np.polyfit(index, clk_edges, 1)
    phase = 2 * np.pi * (clk_edges - (slope * index + offset)) / slope
    c1 = np.mean(phase * np.exp(-2j * np.pi * index / n))
    if abs(c1) == 0:
        raise ValueError("clk_out edges have no deviation at the reference rate")
    return float(20 * np.log10(abs(c1)))


def power_mw(t, currents, voltages, start, stop):
    """Mean supply power over start..stop in mW, from sampled supply currents.

    currents holds one sampled current for each supply, positive when the
    supply delivers it, and voltages the supplies' voltages. The mean is
    weighted by time, since simulator steps are uneven.
    """
    t = _times("time", t, least=2)
    if len(currents) == 0 or len(currents) != len(voltages):
        raise ValueError("currents and voltages must pair up")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("start..stop lies outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    total = np.zeros(grid.size)
    for current, voltage in zip(currents, voltages):
        current = _series("supply current", current, least=2)
        _same_length(time=t, current=current)
        voltage = float(voltage)
        if not np.isfinite(voltage):
            raise ValueError("supply voltage is not finite")
        total += voltage * np.interp(grid, t, current)
    energy = np.sum((total[1:] + total[:-1]) / 2 * np.diff(grid))
    return float(energy / (stop - start) * 1e3)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _series("values", values)
    return float(values[np.argmax(np.abs(values))])


def correction_fit(errors, vctrl, ring_slope, lagged=False):
    """Loop gain K and the zero-charge PFD error from vctrl's moves against the PFD errors.

    errors holds the PFD error e[k] of each cycle in seconds, and vctrl the
    control voltage sampled at a fixed time before each reference edge, with
    one sample more than errors so that the pump's charge for comparison k
    lands between vctrl[k] and vctrl[k + 1]. A free line
    dv[k] = g e[k] + b is fitted, and the zero-charge error is -b / g, where
    the loop settles. ring_slope is N times the ring period's slope against
    vctrl in s/V, and K = -ring_slope g. The result holds "loop_gain",
    "zero_charge_error" (s), "volts_per_second" (g) and "residual_rms" (V).
    A fit whose K lies outside 0..2 raises ValueError.

    With lagged, part of each comparison's charge may reach vctrl only after
    the next sample, as the pump's output settles, so the move is fitted as
    dv[k] = g0 e[k] + g1 e[k - 1] + b from the second cycle on, with g = g0 + g1;
    "immediate_share" is then g0 / g.
    """
    errors = _series("PFD errors", errors, least=4)
    vctrl = _series("vctrl", vctrl, least=5)
    if vctrl.size != errors.size + 1:
        raise ValueError(f"vctrl has {vctrl.size} samples for {errors.size} errors, "
                         f"needs one before each comparison and one after the last")
    ring_slope = float(ring_slope)
    if not np.isfinite(ring_slope) or ring_slope == 0:
        raise ValueError(f"ring slope {ring_slope!r} is not a finite, non-zero s/V")

    # Errors of a microsecond or more cannot be PFD errors in seconds, so refuse them:
    # vctrl passed in their place would otherwise fit a small positive K.
    if np.max(np.abs(errors)) >= 1e-6:
        raise ValueError("PFD errors reach a microsecond, they are not in seconds")
    if np.ptp(errors) <= 0.1e-12:
        raise ValueError("PFD errors lie within 0.1 ps of each other, no slope to fit")

    # fit vctrl's moves
    moves = np.diff(vctrl)
    if lagged:
        if errors.size < 5:
            raise ValueError(f"{errors.size} errors, a lagged fit needs 5")
        basis = np.column_stack([errors[1:], errors[:-1], np.ones(errors.size - 1)])
        moves = moves[1:]
    else:
        basis = np.column_stack([errors, np.ones(errors.size)])
    scale = np.array([1e-12] * (basis.shape[1] - 1) + [1.0])
    coefficients = np.linalg.lstsq(basis / scale, moves, rcond=None)[0] / scale
    slope, offset = float(np.sum(coefficients[:-1])), float(coefficients[-1])
    k = -ring_slope * slope
    if not 0 < k < 2:
        raise ValueError(f"loop gain {k:.3g} lies outside 0..2, the correction does not settle")

    residual = moves - basis @ coefficients
    return dict(loop_gain=float(k), zero_charge_error=float(-offset / slope), volts_per_second=slope,
                residual_rms=float(np.sqrt(np.mean(residual * residual))),
                immediate_share=float(coefficients[0] / slope))


def settled_period_error(zero_charge_error, ring_less_pfd):
    """The ring's own error once the loop has settled, in s.

    zero_charge_error is the PFD error where the pump's charge vanishes, and
    ring_less_pfd the ring's own error less the PFD's, one value or one a
    cycle, whose mean is taken; this is the mux path's mismatch that the PFD
    cannot see. The replaced period then differs from the others by minus
    the result, so its magnitude is the period error figure.
    """
    zero_charge_error = float(zero_charge_error)
    if not np.isfinite(zero_charge_error):
        raise ValueError("zero-charge error is not finite")
    ring_less_pfd = _series("ring less PFD error", np.atleast_1d(ring_less_pfd))
    return zero_charge_error + float(ring_less_pfd.mean())


def carried_difference(pfd_error, ring_error, zero_charge_error, first):
    """The ring's own error less the PFD's once the loop has settled, in s.

    The replaced edge keeps part of each cycle's PFD error into the next, so the difference of
    cycle k follows the PFD error of cycle k - 1. A free line through the cycles from first on gives
    it at the zero-charge error, where the loop settles.
    """
    pfd_error = np.asarray(pfd_error, dtype=float)
    ring_error = np.asarray(ring_error, dtype=float)
    if pfd_error.ndim != 1 or ring_error.ndim != 1 or pfd_error.size != ring_error.size:
        raise ValueError(f"PFD errors of shape {pfd_error.shape} against ring errors of {ring_error.shape}")
    zero_charge_error = float(zero_charge_error)
    if not np.isfinite(zero_charge_error):
        raise ValueError("zero-charge error is not finite")
    if not 1 <= first < pfd_error.size:
        raise ValueError(f"first cycle {first} outside 1..{pfd_error.size - 1}")
    before = pfd_error[first - 1:-1]
    difference = (ring_error - pfd_error)[first:]
    keep = np.isfinite(before) & np.isfinite(difference)
    if np.count_nonzero(keep) < 4:
        raise ValueError(f"{np.count_nonzero(keep)} cycles give the ring's own error beside the PFD's, need four")
    before, difference = before[keep], difference[keep]
    if np.ptp(before) < 1e-13:
        return float(np.mean(difference))
    slope, offset = np.polyfit(before, difference, 1)
    return float(offset + slope * zero_charge_error)


def spur_from_period_error(period_error, n, f_out, cycles=8):
    """Reference spur in dBc of a loop whose replaced period is period_error longer than the others.

    The clk edges of `cycles` reference cycles are built with n - 1 equal
    periods and the replaced one in each, each cycle lasting exactly n / f_out,
    and measured by ref_spur_dbc as the bench measures clk_out.
    """
    period_error = float(period_error)
    f_out = float(f_out)
    if not np.isfinite(f_out) or f_out <= 0:
        raise ValueError(f"output rate {f_out!r} is not a positive frequency")
    if int(n) != n or n < 2:
        raise ValueError(f"n {n!r} is not a whole number of at least 2")
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles {cycles!r} is not a whole number of at least 2")
    n, cycles = int(n), int(cycles)
    if not np.isfinite(period_error) or abs(period_error) >= 1 / f_out:
        raise ValueError(f"period error {period_error!r} is not a time within one clock period")
    if period_error == 0:
        raise ValueError("no period error, no reference spur")

    # build the clk edges
    others = (n / f_out - period_error) / n
    periods = np.full(cycles * n, others)
    periods[n - 1::n] += period_error
    clk_edges = np.concatenate([[0.0], np.cumsum(periods)])
    return ref_spur_dbc(clk_edges, n)
