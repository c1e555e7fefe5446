"""Sampler bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import sampler  # noqa: E402

T = sampler.DATA_PERIOD
PS = 1e-12

# numpy's own errors on bad input count as a failure too
FAILS = (ValueError, TypeError, IndexError)


def clock(t, rises, high_time, ramp=20 * PS, low=0.0, high=1.2):
    """Piecewise-linear clock with the given rising edges and high time."""
    points = [(t[0], low)]
    for edge in rises:
        points += [(edge - ramp / 2, low), (edge + ramp / 2, high)]
        points += [(edge + high_time - ramp / 2, high), (edge + high_time + ramp / 2, low)]
    points.sort()
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


# crossings

def test_crossings_in_each_direction():
    t = np.arange(0, 4e-9, 1 * PS)
    rises = 0.5e-9 + T * np.arange(10)
    v = clock(t, rises, 0.3 * T)
    assert np.allclose(sampler.crossings(t, v, 0.6), rises, rtol=0, atol=1e-3 * PS)
    assert np.allclose(sampler.crossings(t, v, 0.6, -1), rises + 0.3 * T, rtol=0, atol=1e-3 * PS)
    both = np.sort(np.concatenate([rises, rises + 0.3 * T]))
    assert np.allclose(sampler.crossings(t, v, 0.6, 0), both, rtol=0, atol=1e-3 * PS)


def test_crossings_interpolate_at_the_level():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.2, 1.0, 0.9, 0.1])
    assert sampler.crossings(t, v, 0.6) == pytest.approx([0.5e-9], abs=1e-18)
    assert sampler.crossings(t, v, 0.6, -1) == pytest.approx([2.375e-9], abs=1e-18)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, np.nan, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
    ([0.0, 1.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
])
def test_crossings_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        sampler.crossings(t, v)


# delays to the next edge

def test_next_delays_take_the_first_later_edge():
    ref = 1e-9 + 2e-9 * np.arange(4)
    clk = np.sort(np.concatenate([ref + 120 * PS, ref + 700 * PS, ref - 50 * PS]))
    assert np.allclose(sampler.next_delays(ref, clk, 1e-9), 120 * PS, rtol=0, atol=1e-6 * PS)


def test_missed_edge_gives_nan():
    ref = 1e-9 + 2e-9 * np.arange(4)
    clk = np.delete(ref + 120 * PS, 2)
    delays = sampler.next_delays(ref, clk, 1e-9)
    assert np.isnan(delays[2])
    assert np.allclose(np.delete(delays, 2), 120 * PS, rtol=0, atol=1e-6 * PS)


def test_edge_beyond_limit_gives_nan():
    delays = sampler.next_delays([1e-9], [1e-9 + 1.2e-9], 1e-9)
    assert np.isnan(delays[0])


@pytest.mark.parametrize("t_from, t_to", [
    ([], [1.2e-9]),
    ([1e-9], [1.8e-9, 1.2e-9]),
])
def test_next_delays_reject_garbled_edges(t_from, t_to):
    with pytest.raises(FAILS):
        sampler.next_delays(t_from, t_to, 1e-9)


# offsets

@pytest.mark.parametrize("shift", [40 * PS, -40 * PS])
def test_offset_has_its_sign(shift):
    ref = 1e-9 + (6 * T + 2 * PS) * np.arange(5)
    data = np.sort(np.concatenate([ref + shift - T, ref + shift, ref + shift + T]))
    assert np.allclose(sampler.offsets(ref, data, T, -T / 2), shift, rtol=0, atol=1e-6 * PS)


def test_offsets_wrap_into_one_period():
    ref = np.array([1e-9])
    data = np.array([1e-9 + 0.1 * T])
    assert sampler.offsets(ref, data, T, 0.5 * T) == pytest.approx([1.1 * T], rel=1e-9, abs=0)
    assert sampler.offsets(ref, data, T, -0.95 * T) == pytest.approx([-0.9 * T], rel=1e-9, abs=0)


@pytest.mark.parametrize("t_ref, t_data", [
    ([1e-9], []),
    ([], [1.2e-9]),
    ([1e-9], [np.nan, 1.1e-9]),
])
def test_offsets_reject_missing_edges(t_ref, t_data):
    with pytest.raises(FAILS):
        sampler.offsets(t_ref, t_data, T, -T / 2)


# levels

def test_levels_at_threshold():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    assert list(sampler.levels_at(t, v, [0.25e-9, 0.75e-9, 1.5e-9, 2.9e-9], 0.6)) == [0, 1, 1, 0]


@pytest.mark.parametrize("t, v, times", [
    ([], [], [1.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.2], [1.5]),
    ([0.0, 1.0], [0.0, 1.2], [5.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.2], [1.5]),
])
def test_levels_at_rejects_garbled_input(t, v, times):
    with pytest.raises(FAILS):
        sampler.levels_at(t, v, times, 0.6)


# flip point

@pytest.mark.parametrize("order", [1, -1])
def test_flip_point_between_the_last_one_and_first_zero(order):
    offset = np.arange(-20, 22, 2) * PS
    decision = (offset < 5 * PS).astype(int)
    assert sampler.flip_point(offset[::order], decision[::order]) == pytest.approx(5 * PS, abs=1e-6 * PS)


def test_flip_point_from_shuffled_sweep():
    offset = np.arange(-20, 22, 2) * PS
    decision = (offset < -7 * PS).astype(int)
    shuffle = np.random.default_rng(3).permutation(offset.size)
    assert sampler.flip_point(offset[shuffle], decision[shuffle]) == pytest.approx(-7 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("offset, decision", [
    ([0.0, 1.0, 2.0, 3.0], [1, 0, 0]),
    ([], []),
    ([0.0, 1.0, 2.0], [0, 0, 0]),
    ([0.0, 1.0, 2.0], [0, 1, 1]),
    ([0.0, 1.0, 2.0], [1, 1, 0, 0, 0]),
    ([0.0, 2.0, np.nan, 6.0], [1, 1, 0, 0]),
])
def test_flip_point_rejects_missing_flip(offset, decision):
    with pytest.raises(FAILS):
        sampler.flip_point(offset, decision)


# supply power

def test_power_sums_supplies_after_first_reference_edge():
    t = np.linspace(0, 3e-9, 31)
    i_vcc = np.where(t < sampler.REF_START, 50e-3, 2e-3)
    wave = dict(t=t, i_vcc=i_vcc, i_vddl=np.full(t.size, 1e-3))
    assert sampler.supply_power(wave, 2.5, 1.2) == pytest.approx(6.2e-3, rel=1e-9, abs=0)


def test_power_is_time_weighted():
    t = np.concatenate([np.linspace(1e-9, 2e-9, 101), [2e-9 + 1e-15, 3e-9]])
    i_vcc = np.where(t <= 2e-9, 1e-3, 3e-3)
    wave = dict(t=t, i_vcc=i_vcc, i_vddl=np.zeros(t.size))
    assert sampler.supply_power(wave, 2.5, 1.2) == pytest.approx(5e-3, rel=1e-3, abs=0)


def _wave(t, i_vcc, i_vddl):
    return dict(t=np.asarray(t), i_vcc=np.asarray(i_vcc, dtype=float), i_vddl=np.asarray(i_vddl, dtype=float))


@pytest.mark.parametrize("wave", [
    _wave([0.5e-9, 0.7e-9], [1e-3, 1e-3], [0.0, 0.0]),
    _wave([0.5e-9, 1.7e-9, 2e-9], [1e-3, 1e-3], [0.0, 0.0, 0.0]),
    _wave([1e-9, 2e-9, 3e-9], [1e-3, np.nan, 1e-3], [0.0, 0.0, 0.0]),
    pytest.param(_wave([0.5e-9, 1.7e-9], [1e-3, 1e-3], [0.0, 0.0]),
                 marks=pytest.mark.filterwarnings("ignore::RuntimeWarning")),
])
def test_power_rejects_garbled_waves(wave):
    with pytest.raises(FAILS):
        sampler.supply_power(wave, 2.5, 1.2)
