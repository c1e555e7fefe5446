"""PFD error sequence of the replaced loop"""

import math
import numbers


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not a number")
    return float(value)


def share_in_cycle(tau, period=10e-9):
    """Share of a vctrl step that the ring's rate passes on average over the cycle the step starts.

    The ring follows vctrl with one time constant tau, so the mean over a period T is
    1 - tau / T (1 - exp(-T / tau)).
    """
    tau, period = _number("time constant", tau), _number("period", period)
    if tau < 0 or period <= 0:
        raise ValueError(f"time constant {tau!r} or period {period!r} is not positive")
    if tau == 0:
        return 1.0
    return 1.0 - tau / period * (1.0 - math.exp(-period / tau))


def _curve(curve):
    """The replaced-edge curve's offsets and phases in ps, two or more points with the offsets rising."""
    try:
        points = [(_number("curve offset", x), _number("curve phase", y)) for x, y in curve]
    except (TypeError, ValueError) as error:
        raise ValueError(f"replaced-edge curve {curve!r} is not a list of (offset, phase) points: {error}") from None
    if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("the replaced-edge curve needs two or more points with rising offsets")
    return points


def replaced_shift(error, carry=0.0, curve=None):
    """Where the replaced edge lies from the reference in ps for a PFD error e, the reference lying -e from
    the ring's own edge: -carry e, or with a curve of (offset, phase) points from a reference sweep, its
    phase at -e less its phase at 0, straight between points and along the end segments beyond them."""
    error = _number("PFD error", error)
    if curve is None:
        return -_number("carry", carry) * error
    points = _curve(curve)

    def phase(offset):
        k = 1
        while k < len(points) - 1 and offset > points[k][0]:
            k += 1
        (x0, y0), (x1, y1) = points[k - 1], points[k]
        return y0 + (y1 - y0) * (offset - x0) / (x1 - x0)

    return phase(-error) - phase(0.0)


def error_sequence(loop_gain, edges, start_error=0.0, carry=0.0, lag_share=1.0, lock_offset=0.0, steps=(),
                   curve=None):
    """PFD error e_k in ps at reference edges 0 to edges - 1 of a first-order replaced loop.

    The ring starts on reference edge 0 running start_error ps a cycle slow (N T - T_ref), so e_0 is 0,
    and the pump is released at once. steps lists (edge, ps) moves of the reference, a positive one
    later. Each cycle's free-running error d_k takes lag_share of the newest correction and the rest
    of the one before. The replaced edge lies carry times the reference's lead on the ring's own edge
    beyond the reference, so -carry e_k reaches the next error, or where the curve puts it
    (replaced_shift, s below):

        e_k     = d_k + s(e_(k-1)) - step_k,   s(e) = -carry e without a curve
        q_k     = K (e_k - lock_offset)
        d_(k+1) = d_k - lag_share q_k - (1 - lag_share) q_(k-1)
    """
    loop_gain = _number("loop gain", loop_gain)
    start_error = _number("start error", start_error)
    carry = _number("carry", carry)
    lag_share = _number("lag share", lag_share)
    lock_offset = _number("lock offset", lock_offset)
    if isinstance(edges, bool) or not isinstance(edges, numbers.Integral) or edges < 2:
        raise ValueError(f"{edges!r} edges, need a whole number of at least 2")
    if not 0.0 < lag_share <= 1.0 or not -1.0 < carry < 1.0:
        raise ValueError(f"lag share {lag_share} or carry {carry} lies outside (0, 1] and (-1, 1)")
    if curve is not None:
        curve = _curve(curve)

    # reference moves by edge
    moved = {}
    for edge, ps in steps:
        ps = _number("step", ps)
        if isinstance(edge, bool) or not isinstance(edge, numbers.Integral) or not 1 <= edge < edges:
            raise ValueError(f"step {ps!r} ps on edge {edge!r} does not lie on edges 1 to {edges - 1}")
        moved[int(edge)] = moved.get(int(edge), 0.0) + ps

    # run the loop
    errors = [0.0]
    free = start_error
    newest = 0.0
    for k in range(1, edges):
        error = free + replaced_shift(errors[-1], carry, curve) - moved.get(k, 0.0)
        correction = loop_gain * (error - lock_offset)
        free -= lag_share * correction + (1.0 - lag_share) * newest
        newest = correction
        errors.append(error)
    return errors


def ring_errors(errors, carry=0.0, steps=(), curve=None):
    """The ring's own error d_k of each cycle in ps, e_k - s(e_(k-1)) + step_k, NaN at edge 0, with s the
    replaced edge's shift (-carry e without a curve)."""
    carry = _number("carry", carry)
    errors = [_number("PFD error", e) for e in errors]
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} errors, need 2 or more")
    moved = {}
    for edge, ps in steps:
        if isinstance(edge, bool) or not isinstance(edge, numbers.Integral) or not 1 <= edge < len(errors):
            raise ValueError(f"step on edge {edge!r} does not lie on edges 1 to {len(errors) - 1}")
        moved[int(edge)] = moved.get(int(edge), 0.0) + _number("step", ps)
    return [math.nan] + [errors[k] - replaced_shift(errors[k - 1], carry, curve) + moved.get(k, 0.0)
                         for k in range(1, len(errors))]


def corrections(errors, loop_gain, lock_offset=0.0):
    """Each comparison's correction of the ring's own error in ps, K (e_k - lock_offset), none at edge 0."""
    loop_gain = _number("loop gain", loop_gain)
    lock_offset = _number("lock offset", lock_offset)
    errors = [_number("PFD error", e) for e in errors]
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} errors, need 2 or more")
    return [0.0] + [loop_gain * (e - lock_offset) for e in errors[1:]]


def edge_difference_pct(errors, reference, held, floor=1.0):
    """Largest edge-by-edge difference of two error sequences, in % of the reference's distance from held.

    An edge that lies closer than floor to the held error is scaled by floor instead, so that the
    settled edges, where both sequences sit at the held error, can't blow the share up.
    """
    held, floor = _number("held error", held), _number("floor", floor)
    if floor <= 0:
        raise ValueError(f"floor {floor!r} is not positive")
    errors = [_number("error", e) for e in errors]
    reference = [_number("reference error", e) for e in reference]
    if len(errors) != len(reference) or not errors:
        raise ValueError(f"{len(errors)} errors against {len(reference)} reference errors")
    return max(100.0 * abs(a - b) / max(abs(b - held), floor) for a, b in zip(errors, reference))
