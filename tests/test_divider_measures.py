"""Divider bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402

T = 1 / 3e9
PS = 1e-12
NS = 1e-9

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


def sine(frequency, stop, samples=6000, seed=1):
    t = np.sort(np.random.default_rng(seed).uniform(0, stop, samples))
    return t, np.sin(2 * np.pi * frequency * t)


def divided_edges(injection_period, count=30, phase=0.3, wander=None, ratio=3):
    """Rising edges of a divided clock; wander is each edge's phase shift in divided periods."""
    period = ratio * injection_period
    index = np.arange(count)
    shift = np.zeros(count) if wander is None else np.asarray(wander)
    return 5 * NS + (index + phase + shift) * period


# crossings

def test_crossings_of_a_clock_with_uneven_duty():
    t = np.arange(0, 5 * NS, 1 * PS)
    rises = 0.5 * NS + 3 * T * np.arange(4)
    v = clock(t, rises, 0.3 * 3 * T) - 0.6
    assert np.allclose(divider.crossings(t, v), rises, rtol=0, atol=1e-3 * PS)
    assert np.allclose(divider.crossings(t, v, rising=False), rises + 0.9 * T, rtol=0, atol=1e-3 * PS)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1 * NS, 2 * NS, 3 * NS])
    v = np.array([-0.1, 0.3, 0.2, -0.6])
    assert divider.crossings(t, v) == pytest.approx([0.25 * NS], abs=1e-18)
    assert divider.crossings(t, v, rising=False) == pytest.approx([2.25 * NS], abs=1e-18)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, np.nan, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
    ([0.0, 1.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
])
def test_crossings_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        divider.crossings(t, v)


# frequency

def test_frequency_counts_rising_edges_only():
    t, v = sine(1e9, 20 * NS)
    assert divider.frequency(t, v) == pytest.approx(1e9, rel=1e-4, abs=0)


def test_frequency_ignores_edges_before_start():
    t = np.linspace(0, 20 * NS, 40001)
    v = np.where(t < 8 * NS, np.sin(2 * np.pi * 0.7e9 * t), np.sin(2 * np.pi * 1e9 * (t - 8 * NS)))
    assert divider.frequency(t, v, start=8.1 * NS) == pytest.approx(1e9, rel=1e-4, abs=0)
    assert divider.frequency(t, v, start=0.1 * NS) < 0.95e9


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1 * NS, 101), np.full(101, 0.2)),
    ([], []),
])
def test_frequency_rejects_signals_without_edges(t, v):
    with pytest.raises(FAILS):
        divider.frequency(t, v)


def test_frequency_rejects_nan_sample():
    t = np.linspace(0, 30 * NS, 30001)
    v = np.sin(2 * np.pi * 1e9 * t)
    v[np.argmin(np.abs(t - 15 * NS))] = np.nan
    with pytest.raises(FAILS):
        divider.frequency(t, v)


# lock state

def test_steady_phase_is_locked():
    locked, drift, ratio = divider.lock_state(divided_edges(T), T)
    assert locked
    assert drift == pytest.approx(0.0, abs=1e-9)
    assert ratio == pytest.approx(1.0, abs=1e-12)


def test_steady_phase_across_the_wrap_is_locked():
    wander = 0.005 * np.where(np.arange(30) % 2, 1.0, -1.0)
    locked, drift, _ratio = divider.lock_state(divided_edges(T, phase=0.0, wander=wander), T)
    assert locked
    assert drift == pytest.approx(0.01, abs=1e-6)


def test_phase_walk_gives_its_drift():
    # 0.01 of a divided period over 29 periods
    edges = divided_edges(T, wander=np.linspace(0, 0.01, 30))
    locked, drift, ratio = divider.lock_state(edges, T)
    assert locked
    assert drift == pytest.approx(0.01, abs=1e-6)
    assert ratio == pytest.approx(1 + 0.01 / 29, abs=1e-9)


def test_wandering_phase_is_not_locked():
    wander = 0.03 * np.sin(2 * np.pi * np.arange(30) / 30)
    locked, drift, ratio = divider.lock_state(divided_edges(T, wander=wander), T)
    assert not locked
    assert drift == pytest.approx(0.03 * 2 * np.sin(2 * np.pi * 7 / 30), abs=1e-3)
    assert abs(ratio - 1) < 1e-3


@pytest.mark.parametrize("injection_period, expected", [(T * 1.01, 1 / 1.01), (T / 1.01, 1.01)])
def test_off_rate_is_not_locked(injection_period, expected):
    locked, _drift, ratio = divider.lock_state(divided_edges(T), injection_period)
    assert not locked
    assert ratio == pytest.approx(expected, rel=1e-9, abs=0)


def test_wrong_ratio_is_not_locked():
    locked, _drift, ratio = divider.lock_state(divided_edges(T, ratio=2), T)
    assert not locked
    assert ratio == pytest.approx(2 / 3, rel=1e-9, abs=0)


def _unsorted():
    edges = divided_edges(T)
    edges[[4, 5]] = edges[[5, 4]]
    return edges


def _with_nan():
    edges = divided_edges(T)
    edges[7] = np.nan
    return edges


@pytest.mark.parametrize("edges", [
    [],
    divided_edges(T, count=3),
    _with_nan(),
    _unsorted(),
])
def test_lock_state_rejects_garbled_edges(edges):
    with pytest.raises(FAILS):
        divider.lock_state(edges, T)


# counts between pulses

def test_counts_between_pulse_edges():
    clock_edges = 25 * NS + T * np.arange(100)
    pulses = clock_edges[[2, 11, 20, 28, 37]] - 10 * PS
    assert divider.counts_between(clock_edges, pulses) == [9, 9, 8, 9]


def test_edge_on_a_pulse_edge_counts_after_it():
    clock_edges = np.arange(10.0)
    assert divider.counts_between(clock_edges, [2.0, 5.5, 8.0]) == [4, 2]


@pytest.mark.parametrize("clock_edges, pulses", [
    (np.arange(10.0), []),
    (np.arange(10.0), [5.0, 0.0]),
    ([0.5, np.nan, 1.5], [0.0, 2.0]),
])
def test_counts_between_rejects_garbled_edges(clock_edges, pulses):
    with pytest.raises(FAILS):
        divider.counts_between(clock_edges, pulses)


# high times and duty

def test_high_times_of_whole_high_phases():
    t = np.arange(0, 5 * NS, 1 * PS)
    v = clock(t, [1 * NS, 2 * NS, 3 * NS], 0.3 * NS)
    v[t < 0.5 * NS] = 1.2
    assert np.allclose(divider.high_times(t, v, 0.6), [0.3 * NS] * 3, rtol=0, atol=1e-3 * PS)


def test_high_phase_without_a_fall_is_dropped():
    t = np.arange(0, 5 * NS, 1 * PS)
    v = clock(t, [1 * NS, 4.5 * NS], 0.3 * NS)
    assert np.allclose(divider.high_times(t, v, 0.6), [0.3 * NS], rtol=0, atol=1e-3 * PS)


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_duty_is_the_high_share(share):
    t = np.arange(0, 20 * NS, 1 * PS)
    period = 9 * T
    v = clock(t, 0.5 * NS + period * np.arange(6), share * period)
    assert divider.duty(t, v, 0.6) == pytest.approx(share, abs=1e-6)


def test_duty_after_start():
    t = np.arange(0, 30 * NS, 1 * PS)
    period = 9 * T
    first = clock(t, 0.5 * NS + period * np.arange(3), 0.2 * period)
    second = clock(t, 12 * NS + period * np.arange(5), 0.45 * period)
    v = np.where(t < 11 * NS, first, second)
    assert divider.duty(t, v, 0.6, start=11 * NS) == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 1.2, 0.0]),
])
def test_high_times_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        divider.high_times(t, v, 0.6)


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1 * NS, 11), np.zeros(11)),
    ([], []),
])
def test_duty_rejects_signals_without_cycles(t, v):
    with pytest.raises(FAILS):
        divider.duty(t, v, 0.6)


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_cmos_duty_of_an_output_that_does_not_switch(level):
    print("an output held low or high after the start has no duty; one that switches keeps its duty")
    t = np.arange(0, 20 * NS, 1 * PS)
    period = 9 * T
    v = clock(t, 0.5 * NS + period * np.arange(2), 0.3 * period)
    v[t > 10 * NS] = level
    assert divider.cmos_duty(t, v, 0.6, 11 * NS) is None
    v = clock(t, 0.5 * NS + period * np.arange(6), 0.3 * period)
    assert divider.cmos_duty(t, v, 0.6, 0.0) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 1.2, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.2]),
])
def test_cmos_duty_rejects_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        divider.cmos_duty(t, v, 0.6, 0.0)


# lock margin

def lock_test(edge, calls):
    def locked_at(offset):
        calls.append(offset)
        return offset <= edge
    return locked_at


@pytest.mark.parametrize("edge, expected", [(7.2, 6.75), (4.0, 3.75), (1.0, 0.75), (-1.0, 0.0), (40.0, 15.0)])
def test_lock_margin_within_resolution_below_the_edge(edge, expected):
    calls = []
    assert divider.lock_margin(lock_test(edge, calls)) == pytest.approx(expected)
    assert all(offset <= 15.0 for offset in calls)


def test_lock_margin_of_the_quick_search():
    calls = []
    assert divider.lock_margin(lock_test(4.0, calls), first=3.0, step=3.0, limit=6.0, resolution=3.0) == 3.0
    assert calls == [3.0, 6.0]


def test_lock_margin_rejects_an_empty_search():
    with pytest.raises(FAILS):
        divider.lock_margin(lock_test(10.0, []), first=20.0)


# search below a failed offset

@pytest.mark.parametrize("edge, expected", [(7.2, 6.75), (4.0, 3.75), (2.0, 0.0), (20.0, 8.25)])
def test_search_below_within_resolution_of_the_edge(edge, expected):
    calls = []
    assert divider.search_below(lock_test(edge, calls), 9.0, 3.0, 0.75) == pytest.approx(expected)
    assert all(3.0 <= offset < 9.0 for offset in calls)


@pytest.mark.parametrize("bad, first, resolution", [(3.0, 3.0, 1.5), (2.0, 3.0, 1.5), (9.0, 3.0, 0.0)])
def test_search_below_rejects_an_empty_search(bad, first, resolution):
    with pytest.raises(FAILS):
        divider.search_below(lock_test(10.0, []), bad, first, resolution)


# least margin over sites

def site_test(edges, calls):
    def locked_at(site, offset):
        calls.append((site, offset))
        return offset <= edges[site]
    return locked_at


def test_least_margin_finds_the_tightest_site():
    edges = {"a": 8.0, "b": 5.0, "c": 7.0}
    least, found = divider.least_margin(["a", "b", "c"], site_test(edges, []), resolution=0.5)
    assert 4.5 <= least <= 5.0
    assert found["b"][1] is True
    assert found["c"] == (least, False)


def test_least_margin_same_in_either_order():
    edges = {"a": 8.0, "b": 4.2}
    first, _ = divider.least_margin(["a", "b"], site_test(edges, []), resolution=0.5)
    second, _ = divider.least_margin(["b", "a"], site_test(edges, []), resolution=0.5)
    assert 3.7 <= first <= 4.2
    assert 3.7 <= second <= 4.2


def test_least_margin_tries_a_looser_site_once():
    edges = {"tight": 4.0, "loose": 8.0}
    calls = []
    least, _ = divider.least_margin(["tight", "loose"], site_test(edges, calls), resolution=1.5)
    assert [c for c in calls if c[0] == "loose"] == [("loose", least)]


def test_least_margin_zero_where_a_site_fails_the_first_offset():
    edges = {"a": 6.0, "b": 1.0, "c": 7.0}
    calls = []
    least, found = divider.least_margin(["a", "b", "c"], site_test(edges, calls))
    assert least == 0.0
    assert found["b"] == (0.0, True)


@pytest.mark.parametrize("sites, first, limit", [([], 3.0, 9.0), (["a", "a"], 3.0, 9.0), (["a"], 9.0, 9.0)])
def test_least_margin_rejects_an_empty_search(sites, first, limit):
    with pytest.raises(FAILS):
        divider.least_margin(sites, site_test({"a": 5.0}, []), first=first, limit=limit)


# tracking

@pytest.mark.parametrize("ratios", [[1.01, 0.98, 1.0], [0.98, 1.01, 1.0], [1.0, 1.01, 0.98]])
def test_tracking_is_the_worst_deviation(ratios):
    assert divider.tracking(ratios) == pytest.approx(2.0)


@pytest.mark.parametrize("ratios", [
    [],
    [1.01, np.nan],
    [np.nan, 1.01],
])
def test_tracking_rejects_missing_ratios(ratios):
    with pytest.raises(FAILS):
        divider.tracking(ratios)


# counter check

def counter_result(modulus=9, short=(8,), widths=1.0):
    """Counts of a swallow run: full cycles, then the given short ones after the swallow edge."""
    clock_period = T * 3
    starts = [divider.COUNT_SETTLE + 0.1 * NS]
    counts = []
    while starts[-1] < divider.SWALLOW_AT:
        counts.append(modulus)
        starts.append(starts[-1] + modulus * clock_period)
    for count in list(short) + [modulus, modulus]:
        counts.append(count)
        starts.append(starts[-1] + count * clock_period)
    return dict(counts=counts, pulses=np.array(starts), widths=np.full(len(starts), widths))


def test_counter_ok_on_one_swallow():
    assert divider.counter_ok(counter_result(), 9) == (True, True, True)


@pytest.mark.parametrize("short", [(10,), (8, 8), (), (7,)])
def test_counter_swallow_must_be_one_short(short):
    full, swallowed, single = divider.counter_ok(counter_result(short=short), 9)
    assert full and single
    assert not swallowed


def test_counter_short_count_before_swallow_is_not_full():
    result = counter_result()
    result["counts"][1] = 8
    full, _swallowed, _single = divider.counter_ok(result, 9)
    assert not full


@pytest.mark.parametrize("widths", [2.0, 0.5])
def test_counter_pulse_must_be_one_clock_wide(widths):
    assert divider.counter_ok(counter_result(widths=widths), 9)[2] is False


def test_counter_without_pulses_fails_every_check():
    result = dict(counts=[], pulses=np.array([]), widths=np.array([]))
    assert divider.counter_ok(result, 9) == (False, False, False)


# first count after the reset's release

def test_release_count_counts_from_the_release():
    period = 1.2 * NS
    clock_edges = np.arange(20) * period
    pulses = np.array([8.28, 18.28]) * period
    assert divider.release_count(clock_edges, pulses, 6.5 * period) == 2


def test_release_count_of_ten():
    period = 1.2 * NS
    clock_edges = np.arange(30) * period
    release = 4.5 * period
    pulses = np.array([14 * period + 280 * PS, 24 * period + 280 * PS])
    assert divider.release_count(clock_edges, pulses, release) == 10
    assert divider.release_count(clock_edges, pulses, release - period) == 11


def test_release_count_skips_pulses_before_the_release():
    period = 1.2 * NS
    clock_edges = np.arange(40) * period
    pulses = np.array([2 * period + 280 * PS, 30 * period + 280 * PS])
    assert divider.release_count(clock_edges, pulses, 20.5 * period) == 10


@pytest.mark.parametrize("clock_edges, pulses, release", [
    (np.arange(10) * NS, np.array([2.5 * NS]), 5.5 * NS),
    (np.arange(10) * NS, np.array([]), 1.5 * NS),
    (np.array([0, np.nan, 2]) * NS, np.array([1.5 * NS]), 0.5 * NS),
    (np.arange(10) * NS, np.array([3.5, 2.5]) * NS, 0.5 * NS),
    (np.arange(10) * NS, np.array([3.5 * NS]), np.nan),
])
def test_release_count_rejects_missing_input(clock_edges, pulses, release):
    with pytest.raises(FAILS):
        divider.release_count(clock_edges, pulses, release)


# Supply power through a meter

def test_supply_power_of_a_steady_current():
    t = np.linspace(0, 10 * NS, 101)
    assert divider.supply_power(t, np.full(101, 0.8e-3), 2.5) == pytest.approx(2.0e-3)


def test_supply_power_weights_uneven_steps():
    # 1 mA for the first 9 ns on three samples, 4 mA for the last ns on many
    t = np.concatenate([[0.0, 4.5 * NS], np.linspace(9 * NS, 10 * NS, 50)])
    current = np.where(t < 9 * NS, 1e-3, 4e-3)
    current[2] = 1e-3
    expected = 2.5 * (9 * NS * 1e-3 + 0.5 * (1e-3 + 4e-3) * (t[3] - t[2]) + 4e-3 * (10 * NS - t[3])) / (10 * NS)
    assert divider.supply_power(t, current, 2.5) == pytest.approx(expected)


def test_supply_power_after_start():
    t = np.linspace(0, 10 * NS, 1001)
    current = np.where(t < 4 * NS, 5e-3, 0.5e-3)
    assert divider.supply_power(t, current, 2.0, start=5 * NS) == pytest.approx(1.0e-3)


@pytest.mark.parametrize("t, current, supply, start", [
    (np.linspace(0, NS, 11), np.full(11, -1e-3), 2.5, 0.0),
    (np.linspace(0, NS, 11), np.full(10, 1e-3), 2.5, 0.0),
    (np.linspace(0, NS, 11), np.full(11, np.nan), 2.5, 0.0),
    (np.linspace(0, NS, 11), np.full(11, 1e-3), 0.0, 0.0),
    (np.linspace(0, NS, 11), np.full(11, 1e-3), 2.5, 2 * NS),
    (np.array([]), np.array([]), 2.5, 0.0),
    (np.linspace(NS, 0, 11), np.full(11, 1e-3), 2.5, 0.0),
])
def test_supply_power_rejects_garbled_input(t, current, supply, start):
    with pytest.raises(FAILS):
        divider.supply_power(t, current, supply, start)


# core sites

def test_site_order_steps_vctrl_once_and_the_band_up_once():
    order = divider.site_order((0, 8, 15), (0.6, 1.8))
    assert order == [(15, 1.8), (8, 1.8), (0, 1.8), (15, 0.6), (8, 0.6), (0, 0.6)]
    assert sum(a[1] != b[1] for a, b in zip(order, order[1:])) == 1
    assert sum(b[0] > a[0] for a, b in zip(order, order[1:])) == 1


def test_site_schedule_settles_each_step_for_its_longest_need():
    rows = divider.site_schedule([(15, 1.8), (8, 1.8), (8, 0.6), (15, 0.6), (0, 1.8)], start=80 * NS,
                                 band_settle=6 * NS, band_up_settle=30 * NS, vctrl_settle=20 * NS, window=8 * NS)
    assert [row[1] - row[0] for row in rows] == pytest.approx([0, 6 * NS, 20 * NS, 30 * NS, 20 * NS])
    assert rows[0] == pytest.approx((80 * NS, 80 * NS, 88 * NS))
    assert rows[1] == pytest.approx((88 * NS, 94 * NS, 102 * NS))
    assert rows[-1][2] == pytest.approx(80 * NS + 5 * 8 * NS + (6 + 20 + 30 + 20) * NS)


@pytest.mark.parametrize("sites", [[], [(0, 0.6), (0, 0.6)]])
def test_site_schedule_rejects_empty_or_repeated_sites(sites):
    with pytest.raises(FAILS):
        divider.site_schedule(sites)


def test_settled_rate_of_a_steady_ring():
    t, v = sine(2.5e9, 10 * NS, samples=40000)
    assert divider.settled_rate(t, v, 2 * NS, 10 * NS) == pytest.approx(2.5e9, rel=1e-4)


def test_settled_rate_refuses_a_ring_still_moving():
    # 2.4 GHz for the first half of the window, 2.5 GHz for the second
    t = np.linspace(0, 10 * NS, 40001)
    phase = np.where(t < 6 * NS, 2.4e9 * t, 2.4e9 * 6 * NS + 2.5e9 * (t - 6 * NS))
    v = np.sin(2 * np.pi * phase)
    with pytest.raises(ValueError, match="not settled"):
        divider.settled_rate(t, v, 2 * NS, 10 * NS)


def test_settled_rate_rejects_a_window_without_edges():
    t, v = sine(2.5e9, 10 * NS, samples=40000)
    with pytest.raises(FAILS):
        divider.settled_rate(t, v, 9.5 * NS, 10 * NS)


def _ring_and_divided(f_ring, divided_rate, stop=40 * NS):
    t = np.linspace(0, stop, 200001)
    # the divided edges fall between ring edges, half a ring period after one
    return t, np.sin(2 * np.pi * f_ring * t), np.sin(2 * np.pi * divided_rate * t + np.pi / 3)


def test_core_site_locked_at_a_third():
    t, ring, divided = _ring_and_divided(2.4e9, 0.8e9)
    rate, locked = divider.core_site(t, ring, divided, 30 * NS, 38 * NS)
    assert locked
    assert rate == pytest.approx(2.4e9, rel=1e-4)


def test_core_site_locked_on_a_ring_still_moving():
    # the ring sweeps 1 % over the window and the divider follows it at a third
    t = np.linspace(0, 40 * NS, 400001)
    phase = 2.4e9 * t * (1 + 0.01 * t / (40 * NS))
    ring, divided = np.sin(2 * np.pi * phase), np.sin(2 * np.pi * phase / 3 + np.pi / 3)
    with pytest.raises(ValueError, match="not settled"):
        divider.core_site(t, ring, divided, 30 * NS, 38 * NS)


@pytest.mark.parametrize("divided_rate", [0.75e9, 0.85e9, 1.2e9])
def test_core_site_slipping_divider_gives_the_mean_rate(divided_rate):
    t, ring, divided = _ring_and_divided(2.4e9, divided_rate)
    rate, locked = divider.core_site(t, ring, divided, 30 * NS, 38 * NS)
    assert not locked
    assert rate == pytest.approx(2.4e9, rel=1e-4)


def test_core_site_rejects_a_window_without_ring_edges():
    t, ring, divided = _ring_and_divided(2.4e9, 0.8e9)
    with pytest.raises(FAILS):
        divider.core_site(t, ring, divided, 41 * NS, 45 * NS)


def test_core_ports_order_and_held_lines():
    ports = divider.core_ports(("suppress", "loop_hold"))
    assert ports[:4] == ["band3", "band2", "band1", "band0"]
    assert len(ports) == 4 + 6 + 6 + 7 + 8
    # trim 0, strim 32, preset 64, most significant bit first
    assert ports[4:10] == ["code_low"] * 6
    assert ports[10:16] == ["code_high"] + ["code_low"] * 5
    assert ports[16:23] == ["code_high"] + ["code_low"] * 6
    # ratio1 ratio0 swallow delay1 delay0 suppress loop_hold div_reset, N = 30
    assert ports[23:] == ["code_high", "code_low", "code_low", "code_low", "code_low", "code_high", "code_high",
                          "code_low"]
