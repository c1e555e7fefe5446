"""Loop measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

N = 30
T = 1 / 3e9
PS = 1e-12


def waveform(rising, falling, ramp=20 * PS, swing=0.3):
    """Piecewise-linear differential clock through the given edge times."""
    points = []
    for edge in rising:
        points += [(edge - ramp / 2, -swing), (edge + ramp / 2, swing)]
    for edge in falling:
        points += [(edge - ramp / 2, swing), (edge + ramp / 2, -swing)]
    points.sort()
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    return t, v


def ring_edges(cycles, replaced_change=0.0, start=1e-9):
    """clk_out edges for `cycles` reference cycles; every n-th period changed."""
    periods = np.full(cycles * N, T)
    periods[N - 1::N] += replaced_change
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def locked(cycles=40, standing=12 * PS, ripple=0.5 * PS, delay=T / 2):
    """A locked loop: reference edges, window flags, clk_out edges, PFD errors."""
    clk = ring_edges(cycles)
    ref = clk[::N] - delay
    in_window = np.ones(ref.size, dtype=bool)
    pfd = standing + ripple * np.where(np.arange(ref.size) % 2, 1.0, -1.0)
    return ref, in_window, clk, pfd


def count_held(ref, in_window, clk, pfd, step_edge=10):
    cycles = measure.counted_cycles(ref.size, step_edge)
    return measure.held_cycles(ref, in_window, clk, pfd, N, cycles)


# edges

def test_clean_clock_edges_and_period():
    rising = 2e-9 + T * np.arange(50)
    t, v = waveform(rising, rising + T / 2)
    assert np.allclose(measure.edges(t, v), rising, rtol=0, atol=1e-16)
    assert np.allclose(measure.edges(t, v, rising=False), rising + T / 2, rtol=0, atol=1e-16)
    assert measure.period(measure.edges(t, v)) == pytest.approx(T, rel=0, abs=1e-18)


def test_edges_at_a_level():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.2, 11)
    assert measure.edges(t, v, 0.6) == pytest.approx([0.5e-9], abs=1e-18)
    assert measure.edges(t, v, 0.6, rising=False).size == 0


def test_sampled_sine_edges():
    t = np.sort(np.random.default_rng(1).uniform(0, 20 * T, 4000))
    v = np.sin(2 * np.pi * t / T)
    found = measure.edges(t, v)
    assert found.size == 19
    assert np.allclose(found, T * np.arange(1, 20), rtol=0, atol=0.01 * PS)


# period error

@pytest.mark.parametrize("change", [-3 * PS, 2 * PS])
def test_period_error_recovered_with_its_sign(change):
    clk = ring_edges(25, replaced_change=change)
    ref = clk[N::N] - T / 2
    cycles = np.arange(5, ref.size)
    errors = measure.period_errors(ref, clk, N, cycles)
    assert np.allclose(errors, change, rtol=0, atol=0.1 * PS)


def test_period_error_with_explicit_delay():
    clk = ring_edges(25, replaced_change=-4 * PS)
    ref = clk[N::N] - 0.4 * T
    errors = measure.period_errors(ref, clk, N, np.arange(2, ref.size), delay=0.4 * T)
    assert np.mean(errors) == pytest.approx(-4 * PS, abs=0.1 * PS)


def test_period_error_misses_no_replacement():
    clk = ring_edges(25)
    ref = clk[N::N] - T / 2
    assert np.allclose(measure.period_errors(ref, clk, N, np.arange(1, ref.size)), 0, rtol=0, atol=1e-3 * PS)


# spur

@pytest.mark.parametrize("amplitude", [1 * PS, 2 * PS])
def test_spur_of_sinusoidal_modulation(amplitude):
    index = np.arange(20 * N)
    clk = 1e-9 + index * T + amplitude * np.sin(2 * np.pi * index / N + 0.3)
    # peak phase 2*pi*f*a gives a sideband of half that
    expected = 20 * np.log10(np.pi * amplitude / T)
    assert measure.ref_spur_dbc(clk, N) == pytest.approx(expected, abs=0.2)


def test_spur_of_period_error():
    clk = ring_edges(20, replaced_change=4 * PS)
    expected = 20 * np.log10(4 * PS / T)
    assert measure.ref_spur_dbc(clk, N) == pytest.approx(expected, abs=0.2)


# held cycles

def test_standing_error_with_ripple_is_held():
    assert count_held(*locked()) == 20


def test_excursion_of_six_ps_is_not_held():
    ref, in_window, clk, pfd = locked()
    pfd[30] += 6 * PS
    held = measure.held(ref, in_window, clk, pfd, N, measure.counted_cycles(ref.size, 10))
    assert held.sum() == 19
    assert not held[30 - 21]


def test_excursion_of_four_ps_is_held():
    ref, in_window, clk, pfd = locked()
    pfd[30] -= 4 * PS
    assert count_held(ref, in_window, clk, pfd) == 20


def test_pfd_error_sign():
    ref = 1e-9 + np.arange(5) * 10e-9
    assert np.allclose(measure.pfd_errors(ref, ref + 7 * PS), 7 * PS, rtol=0, atol=0.01 * PS)
    assert np.allclose(measure.pfd_errors(ref, ref - 7 * PS), -7 * PS, rtol=0, atol=0.01 * PS)


def test_missing_ring_side_edge():
    ref = 1e-9 + np.arange(5) * 10e-9
    ring = np.delete(ref + 3 * PS, 2)
    errors = measure.pfd_errors(ref, ring)
    assert np.isnan(errors[2])
    assert np.allclose(np.delete(errors, 2), 3 * PS, rtol=0, atol=0.01 * PS)


def test_missing_comparison_is_not_held():
    ref, in_window, clk, pfd = locked()
    pfd[25] = np.nan
    assert count_held(ref, in_window, clk, pfd) == 19


def test_extra_ring_edge_is_not_held():
    ref, in_window, clk, pfd = locked()
    k = 33
    extra = (clk[(k - 1) * N + 5] + clk[(k - 1) * N + 6]) / 2
    clk = np.sort(np.append(clk, extra))
    counts = measure.edge_counts(ref, clk)
    assert counts[k] == N + 1
    assert np.all(np.delete(counts[1:], k - 1) == N)
    assert count_held(ref, in_window, clk, pfd) == 19


def test_window_miss_is_not_held():
    ref, in_window, clk, pfd = locked()
    in_window[38] = False
    assert count_held(ref, in_window, clk, pfd) == 19


def test_window_read_at_reference_edge():
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    window = np.array([-0.3, -0.3, 0.3, 0.3, -0.3])
    flags = measure.sample(t, window, [0.5e-9, 2.5e-9, 3.9e-9]) > 0
    assert list(flags) == [False, True, False]


def test_short_run_counts_fewer_cycles():
    cycles = measure.counted_cycles(35, 20)
    assert list(cycles) == list(range(25, 35))
    ref, in_window, clk, pfd = locked()
    assert count_held(ref, in_window, clk, pfd, step_edge=30) == 6


def test_counted_cycles_are_the_last_twenty():
    cycles = measure.counted_cycles(61, 30)
    assert cycles[0] == 41 and cycles[-1] == 60 and cycles.size == 20


# worst

@pytest.mark.parametrize("values, expected", [
    ([3.0, -5.0], -5.0),
    ([-5.0, 3.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
])
def test_worst_in_either_order(values, expected):
    assert measure.worst(values) == expected


# power

def test_power_is_time_weighted():
    before = np.linspace(0, 2e-9, 21)
    after = np.array([2e-9 + 1e-15, 4e-9])
    t = np.concatenate([before, after])
    current = np.where(t <= 2e-9, 1e-3, 3e-3)
    assert measure.power_mw(t, [current], [2.5], 0, 4e-9) == pytest.approx(5.0, rel=1e-3)


def test_power_sums_supplies():
    t = np.linspace(0, 1e-9, 5)
    power = measure.power_mw(t, [np.full(5, 2e-3), np.full(5, 1e-3)], [2.5, 1.2], 0.2e-9, 0.8e-9)
    assert power == pytest.approx(6.2)


# missing or garbled input

@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
])
def test_edges_rejects_garbled_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.edges(t, v)


def test_pfd_errors_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.pfd_errors([], [1e-9])
    with pytest.raises(ValueError):
        measure.pfd_errors([1e-9, 11e-9], [])
    with pytest.raises(ValueError):
        measure.pfd_errors([1e-9, np.nan], [1e-9])


def test_held_rejects_mismatched_lengths():
    ref, in_window, clk, pfd = locked()
    cycles = measure.counted_cycles(ref.size, 10)
    with pytest.raises(ValueError):
        measure.held(ref, in_window[:-1], clk, pfd, N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd[:-1], N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd, N, [0, 5])
    with pytest.raises(ValueError):
        measure.held([], [], clk, [], N, [])


def test_held_rejects_garbled_edges():
    ref, in_window, clk, pfd = locked()
    cycles = measure.counted_cycles(ref.size, 10)
    bad = clk.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError):
        measure.held(ref, in_window, bad, pfd, N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk[::-1], pfd, N, cycles)


def test_period_errors_reject_bad_input():
    clk = ring_edges(3)
    ref = clk[N::N] - T / 2
    with pytest.raises(ValueError):
        measure.period_errors(ref, clk[:N], N, [1])
    with pytest.raises(ValueError):
        measure.period_errors(ref, clk, N, [])
    with pytest.raises(ValueError):
        measure.period_errors([], clk, N, [0])
    with pytest.raises(ValueError):
        measure.period_errors(ref, clk, N, [0, 5])
    with pytest.raises(ValueError):
        measure.period_errors(ref[:1] - 5e-9, clk, N, [0])


def test_spur_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(ring_edges(1), N)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc([], N)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(np.append(ring_edges(3), np.nan), N)


def test_counted_cycles_reject_bad_input():
    with pytest.raises(ValueError):
        measure.counted_cycles(1, 0)
    with pytest.raises(ValueError):
        measure.counted_cycles(40, 40)


def test_power_rejects_bad_input():
    t = np.linspace(0, 1e-9, 5)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.ones(4)], [2.5], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.ones(5)], [2.5, 1.2], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [], [], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.ones(5)], [2.5], 0, 2e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.full(5, np.nan)], [2.5], 0, 1e-9)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, np.nan])
