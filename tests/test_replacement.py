"""Replaced-edge sweep measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import replacement  # noqa: E402

PS = 1e-12
T = 333 * PS
RAMP = 10 * PS


def square(t, rises, falls):
    """+-1 with 20 ps ramps, crossing zero exactly at each rise and fall."""
    points = [(0.0, -1.0)]
    for time, sign in sorted([(r, 1) for r in rises] + [(f, -1) for f in falls]):
        points += [(time - RAMP, -sign), (time + RAMP, sign)]
    points.append((t[-1] + 1e-9, points[-1][1]))
    x, y = zip(*points)
    return np.interp(t, x, y)


def sweep(cases, start=50 * PS):
    """Waveforms of a sweep with known offset, shift, new phase and first mux edge per window."""
    t = np.arange(0.0, 2.5e-9 + len(cases) * 2.3e-9, 0.5 * PS)
    rises, refs, opens, firsts = [], [], [], []
    edge = start
    while edge < 2.5e-9:
        rises.append(edge)
        edge += T
    for offset, shift, phase, first in cases:
        own = rises[-1] + T
        rises.append(own + shift)
        ref = own + offset
        refs.append(ref)
        opens.append(own - replacement.WINDOW[0])
        firsts.append(ref + first)
        edge = ref + phase + T
        while edge < ref + 1.9e-9:
            rises.append(edge)
            edge += T
    rises = np.array(rises)
    ring = square(t, rises, rises + T / 2)
    ref = square(t, refs, np.array(refs) + 0.6e-9)
    sel = square(t, opens, np.array(opens) + sum(replacement.WINDOW))
    n1 = square(t, firsts, np.array(firsts) + 0.25e-9)
    return t, ring, ref, sel, n1


CASES = [(-30 * PS, 18 * PS, -20 * PS, 55 * PS), (10 * PS, 17 * PS, 4 * PS, 59 * PS),
         (45 * PS, 19 * PS, 21 * PS, 73 * PS), (70 * PS, 18 * PS, 9 * PS, 62 * PS)]


def test_known_sweep():
    offset, shift, phase, first = replacement.replacements(*sweep(CASES))
    expected = np.array(CASES).T
    assert offset == pytest.approx(expected[0], abs=0.2 * PS)
    assert shift == pytest.approx(expected[1], abs=0.2 * PS)
    assert phase == pytest.approx(expected[2], abs=0.2 * PS)
    assert first == pytest.approx(expected[3], abs=0.2 * PS)


def test_early_and_late_reference_have_opposite_offsets():
    offset, _, _, _ = replacement.replacements(*sweep([(-20 * PS, 0.0, 0.0, 55 * PS), (20 * PS, 0.0, 0.0, 55 * PS)]))
    assert offset[0] == pytest.approx(-20 * PS, abs=0.2 * PS)
    assert offset[1] == pytest.approx(20 * PS, abs=0.2 * PS)


def test_curve_slope_and_intercept():
    offsets = np.array([-10, 5, 20, 35, 50]) * PS
    for slope in (0.2, 0.4):
        cases = [(o, 0.0, 2 * PS + slope * o, 55 * PS) for o in offsets]
        offset, _, phase, _ = replacement.replacements(*sweep(cases))
        found, intercept = replacement.curve(offset, phase, (-15 * PS, 55 * PS))
        assert found == pytest.approx(slope, abs=0.01)
        assert intercept == pytest.approx(2 * PS, abs=0.3 * PS)


def test_curve_reads_only_its_span():
    offset = np.array([0, 20, 40, 80]) * PS
    phase = np.array([0, 4, 8, -30]) * PS
    slope, _ = replacement.curve(offset, phase, (-5 * PS, 50 * PS))
    assert slope == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(ValueError):
        replacement.curve(offset, phase, (60 * PS, 100 * PS))


def test_missing_reference_fails():
    t, ring, ref, sel, n1 = sweep(CASES[:2])
    with pytest.raises(ValueError):
        replacement.replacements(t, ring, np.full_like(ref, -1.0), sel, n1)


def test_reference_outside_its_window_fails():
    t, ring, ref, sel, n1 = sweep(CASES[:2])
    with pytest.raises(ValueError):
        replacement.replacements(t, ring, np.roll(ref, int(0.5e-9 / (0.5 * PS))), sel, n1)


def test_too_few_ring_edges_fails():
    t, ring, ref, sel, n1 = sweep(CASES[:2])
    with pytest.raises(ValueError):
        replacement.replacements(t, np.where(t > 3e-9, -1.0, ring), ref, sel, n1)


def test_garbled_waveform_fails():
    t, ring, ref, sel, n1 = sweep(CASES[:2])
    with pytest.raises(ValueError):
        replacement.replacements(t, ring[:-5], ref, sel, n1)
