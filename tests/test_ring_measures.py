"""Ring bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ring  # noqa: E402

T = 1 / 3e9
PS = 1e-12

# numpy's own errors on bad input count as a failure too
FAILS = (ValueError, TypeError, IndexError)


def clock(rising, high_time, ramp=20 * PS, swing=0.3):
    """Piecewise-linear differential clock with the given rising edges and high time."""
    points = []
    for edge in rising:
        points += [(edge - ramp / 2, -swing), (edge + ramp / 2, swing)]
        points += [(edge + high_time - ramp / 2, swing), (edge + high_time + ramp / 2, -swing)]
    points.sort()
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def sine(frequency, stop, samples=6000, seed=1):
    t = np.sort(np.random.default_rng(seed).uniform(0, stop, samples))
    return t, np.sin(2 * np.pi * frequency * t)


def ring_edges(d2, d3, cycles=20, start=1e-9):
    """Rising crossings of the three stage outputs of a ring with period T."""
    n1 = start + T * np.arange(cycles)
    return [n1, n1 + d2, n1 + d2 + d3]


# crossings

def test_crossings_of_a_clock_with_uneven_duty():
    rising = 2e-9 + T * np.arange(30)
    t, v = clock(rising, high_time=0.3 * T)
    assert np.allclose(ring.crossings(t, v), rising, rtol=0, atol=1e-16)
    assert np.allclose(ring.crossings(t, v, rising=False), rising + 0.3 * T, rtol=0, atol=1e-16)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([-0.1, 0.3, 0.2, -0.6])
    assert ring.crossings(t, v) == pytest.approx([0.25e-9], abs=1e-18)
    assert ring.crossings(t, v, rising=False) == pytest.approx([2.25e-9], abs=1e-18)


def test_sample_on_zero_gives_one_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert list(ring.crossings(t, v)) == [1.0]
    assert list(ring.crossings(t, v, rising=False)) == [3.0]


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, np.nan, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
    ([0.0, 1.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
])
def test_crossings_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        ring.crossings(t, v)


# frequency

def test_frequency_counts_rising_edges_only():
    t, v = sine(3e9, 10e-9)
    assert ring.frequency(t, v) == pytest.approx(3e9, rel=1e-4, abs=0)


def test_frequency_ignores_time_before_start():
    t = np.linspace(0, 10e-9, 20001)
    v = np.where(t < 4e-9, np.sin(2 * np.pi * 2e9 * t), np.sin(2 * np.pi * 3e9 * (t - 4e-9)))
    assert ring.frequency(t, v, start=4.1e-9) == pytest.approx(3e9, rel=1e-4, abs=0)
    assert ring.frequency(t, v, start=0.1e-9) < 2.9e9


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1e-9, 101), np.full(101, 0.2)),
    ([], []),
    (np.linspace(0, 1e-9, 101), np.sin(2 * np.pi * 3e9 * np.linspace(0, 1e-9, 101))),
])
def test_frequency_rejects_signals_without_edges(t, v):
    with pytest.raises(FAILS):
        ring.frequency(t, v)


def test_frequency_rejects_nan_sample():
    t = np.linspace(0, 10e-9, 10001)
    v = np.sin(2 * np.pi * 3e9 * t)
    v[np.argmin(np.abs(t - 5 * T))] = np.nan
    with pytest.raises(FAILS):
        ring.frequency(t, v)


# swing

def test_swing_is_peak_to_peak():
    t = np.linspace(0, 5e-9, 5001)
    assert ring.swing(2.35 + 0.15 * np.sin(2 * np.pi * 3e9 * t)) == pytest.approx(0.3, abs=1e-6)
    assert ring.swing([-0.4, 0.1, -0.2]) == pytest.approx(0.5)


def test_swing_rejects_empty_signal():
    with pytest.raises(FAILS):
        ring.swing([])


def test_swing_rejects_nan_sample():
    with pytest.raises(FAILS):
        ring.swing([2.2, np.nan, 2.5])


# band overlap

def test_overlap_and_gap_have_their_sign():
    # 0.1 GHz shared over 2.15 GHz facing ends
    assert ring.band_overlap([(2.0e9, 2.2e9), (2.1e9, 2.3e9)]) == pytest.approx(100 * 0.1 / 2.15)
    assert ring.band_overlap([(2.0e9, 2.1e9), (2.2e9, 2.3e9)]) == pytest.approx(-100 * 0.1 / 2.15)


def test_overlap_of_falling_bands():
    assert ring.band_overlap([(2.2e9, 2.4e9), (2.1e9, 2.3e9)]) == pytest.approx(100 * 0.1 / 2.25)


@pytest.mark.parametrize("ranges, expected", [
    ([(2.0e9, 2.2e9), (2.15e9, 2.35e9), (2.25e9, 2.45e9)], 100 * 0.05 / 2.175),
    ([(2.0e9, 2.2e9), (2.1e9, 2.3e9), (2.25e9, 2.45e9)], 100 * 0.05 / 2.275),
])
def test_overlap_is_the_least_in_either_order(ranges, expected):
    assert ring.band_overlap(ranges) == pytest.approx(expected)


def test_overlap_picks_the_one_gap():
    ranges = [(2.0e9, 2.2e9), (2.1e9, 2.3e9), (2.35e9, 2.5e9), (2.4e9, 2.6e9)]
    assert ring.band_overlap(ranges) == pytest.approx(-100 * 0.05 / 2.325)


@pytest.mark.parametrize("ranges", [
    [],
    [(2.0e9, 2.2e9)],
    [(2.0e9, 2.2e9), (np.nan, 2.3e9), (2.2e9, 2.4e9)],
    [(2.0e9, 2.2e9), (2.1e9, np.nan)],
])
def test_overlap_rejects_missing_bands(ranges):
    with pytest.raises(FAILS):
        ring.band_overlap(ranges)


# inner points against the band ends

@pytest.mark.parametrize("freqs", [
    [2.7e9, 2.8e9, 3.0e9],
    [3.0e9, 2.8e9, 2.7e9],
    [2.7e9, 2.7e9, 3.0e9],
    [2.5e9, 2.6e9, 2.7e9, 2.8e9, 2.95e9],
    [2.7e9, 3.0e9],
])
def test_inner_points_within_the_ends(freqs):
    assert ring.inner_points_outside(freqs) == []


@pytest.mark.parametrize("freqs, expected", [
    ([2.7e9, 3.05e9, 3.0e9], [1]),
    ([3.0e9, 2.65e9, 2.7e9], [1]),
    ([2.5e9, 2.45e9, 2.7e9, 2.9e9, 2.95e9], [1]),
    ([2.5e9, 2.45e9, 2.7e9, 3.0e9, 2.95e9], [1, 3]),
])
def test_inner_points_past_an_end_are_found(freqs, expected):
    found = ring.inner_points_outside(freqs)
    print(f"{[f / 1e9 for f in freqs]} GHz: inner points {found} outside the ends")
    assert found == expected


@pytest.mark.parametrize("freqs", [[], [2.8e9], [2.7e9, np.nan, 3.0e9], [np.nan, 2.8e9]])
def test_inner_points_reject_garbled_input(freqs):
    with pytest.raises(FAILS):
        ring.inner_points_outside(freqs)


def test_signoff_points_are_the_ladder_ends():
    assert ring.SIGNOFF_VCTRL == (ring.VCTRL[0], ring.VCTRL[-1])
    assert ring.SIGNOFF_VCTRL == (ring.QUICK_VCTRL[0], ring.QUICK_VCTRL[-1])


@pytest.mark.parametrize("argv", [["--vctrl", "0.6,1.8"], ["--signoff", "--vctrl", "1.2"]])
def test_too_few_vctrl_points_stop_the_bench_before_any_run(argv, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["ring.py", *argv])
    with pytest.raises(SystemExit) as stop:
        ring.main()
    assert stop.value.code == 2


# tuning

@pytest.mark.parametrize("freqs, expected", [
    ([2.7e9, 2.8e9, 3.0e9], 100 * 0.1 / 2.8),
    ([3.0e9, 2.8e9, 2.7e9], 100 * 0.1 / 2.8),
    ([2.6e9, 2.8e9, 2.9e9], 100 * 0.1 / 2.8),
    ([2.9e9, 2.8e9, 2.6e9], 100 * 0.1 / 2.8),
    ([2.5e9, 2.7e9, 2.8e9, 2.9e9, 2.95e9], 100 * 0.15 / 2.8),
])
def test_tuning_is_the_lesser_span(freqs, expected):
    assert ring.tuning(freqs) == pytest.approx(expected)


@pytest.mark.parametrize("freqs", [
    [],
    [2.8e9],
    [2.7e9, 2.8e9],
    [np.nan, 2.8e9, 3.0e9],
    [2.7e9, np.nan, 3.0e9],
])
def test_tuning_rejects_missing_points(freqs):
    with pytest.raises(FAILS):
        ring.tuning(freqs)


# slope

def test_slope_has_its_sign():
    x = np.array([0.6, 0.9, 1.2, 1.5, 1.8])
    assert ring.slope(x, 2.0 * x + 1.0) == pytest.approx(2.0)
    assert ring.slope(x, 3.0 - 0.5 * x) == pytest.approx(-0.5)


def test_slope_is_a_least_squares_fit():
    assert ring.slope([0.0, 1.0, 2.0], [0.0, 2.0, 1.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("x, y", [
    ([], []),
    ([0.9, 1.2, 1.5], [2.0, 3.0]),
    ([1.2], [2.8]),
    ([1.2, 1.2, 1.2], [2.7, 2.8, 2.9]),
    ([0.9, 1.2, 1.5], [2.7, np.nan, 2.9]),
])
@pytest.mark.filterwarnings("ignore::numpy.exceptions.RankWarning")
def test_slope_rejects_garbled_points(x, y):
    with pytest.raises(FAILS):
        ring.slope(x, y)


# stage delays

def test_stage_delays_in_ring_order():
    d1, d2, d3 = ring.stage_delays(ring_edges(60 * PS, 80 * PS))
    assert d1 == pytest.approx(T / 2 - 140 * PS, abs=1e-3 * PS)
    assert d2 == pytest.approx(60 * PS, abs=1e-3 * PS)
    assert d3 == pytest.approx(80 * PS, abs=1e-3 * PS)


def test_stage_delays_from_a_cut_window():
    # cut window: later stages start a cycle early, end without the last
    n1 = 1e-9 + T * np.arange(1, 20)
    n2 = 1e-9 + 90 * PS + T * np.arange(19)
    d1, d2, d3 = ring.stage_delays([n1, n2, n2 + 50 * PS])
    assert d1 == pytest.approx(T / 2 - 140 * PS, abs=1e-3 * PS)
    assert d2 == pytest.approx(90 * PS, abs=1e-3 * PS)
    assert d3 == pytest.approx(50 * PS, abs=1e-3 * PS)


def _edges_missing_one():
    n1, n2, n3 = ring_edges(60 * PS, 80 * PS)
    return [n1, np.delete(n2, 8), n3]


def _edges_with_nan():
    n1, n2, n3 = ring_edges(60 * PS, 80 * PS)
    n2 = n2.copy()
    n2[8] = np.nan
    return [n1, n2, n3]


@pytest.mark.parametrize("edges", [
    [[], [], []],
    [1e-9 + T * np.arange(2), 1e-9 + T * np.arange(5), 1e-9 + T * np.arange(5)],
    _edges_missing_one(),
    _edges_with_nan(),
    [1e-9 + T * np.arange(5), 1e-9 + T * np.arange(5)],
])
def test_stage_delays_reject_missing_edges(edges):
    with pytest.raises(FAILS):
        ring.stage_delays(edges)


# fractional tuning slope and K_v at the search point

def test_fractional_slope_of_an_exponential_is_flat():
    print("fractional slope of f = 2 GHz exp(0.1 v)")
    v = np.linspace(0.6, 1.8, 5)
    slopes = ring.fractional_slopes(v, 2e9 * np.exp(0.1 * v))
    assert slopes == pytest.approx(0.1, rel=2e-2)      # one-sided at the ends
    assert slopes[2] == pytest.approx(0.1, rel=1e-3)   # central inside
    assert ring.slope_spread_pct(slopes) < 2.0


def test_fractional_slope_of_a_line_falls():
    print("fractional slope of f = 2 GHz + 0.4 GHz/V v")
    v = np.linspace(0.6, 1.8, 5)
    f = 2e9 + 0.4e9 * v
    slopes = ring.fractional_slopes(v, f)
    assert slopes == pytest.approx(0.4e9 / f, rel=1e-9)
    mean = np.mean(0.4e9 / f)
    expected = 100 * max(abs(0.4e9 / f / mean - 1))
    assert ring.slope_spread_pct(slopes) == pytest.approx(expected, rel=1e-9)


def test_slope_spread_picks_the_worst_in_either_order():
    print("slope spread with the worst point first and last")
    assert ring.slope_spread_pct([0.05, 0.10, 0.10, 0.15]) == pytest.approx(50.0)
    assert ring.slope_spread_pct([0.10, 0.15, 0.05, 0.10]) == pytest.approx(50.0)


@pytest.mark.parametrize("v, f", [
    ([0.6, 1.2], [2e9, 2.1e9]),
    ([0.6, 1.8, 1.2], [2e9, 2.2e9, 2.1e9]),
    ([0.6, 1.2, 1.8], [2e9, np.nan, 2.2e9]),
    ([0.6, 1.2, 1.8], [2e9, -1.0, 2.2e9]),
])
def test_fractional_slope_rejects_garbled_points(v, f):
    print(f"fractional slope of {v}, {f}")
    with pytest.raises(ValueError):
        ring.fractional_slopes(v, f)


def test_slope_spread_rejects_a_falling_curve():
    print("slope spread of a curve that falls with vctrl")
    with pytest.raises(ValueError):
        ring.slope_spread_pct([-0.1, -0.1])


def test_kv_at_the_search_point_from_its_neighbours():
    print("K_v at 1.2055 V from the points either side")
    v = [0.6, 0.9, 1.2, 1.5, 1.8]
    f = [2.0e9, 2.1e9, 2.3e9, 2.35e9, 2.4e9]
    assert ring.search_point_kv(v, f, 1.2055) == pytest.approx(0.05e9 / 0.3)
    assert ring.search_point_kv(v, f, 1.2) == pytest.approx(0.25e9 / 0.6)
    assert ring.search_point_kv(list(reversed(v)), list(reversed(f)), 1.2055) == pytest.approx(0.05e9 / 0.3)


def test_kv_at_the_search_point_needs_both_sides():
    print("K_v with every point below the search point")
    with pytest.raises(ValueError):
        ring.search_point_kv([0.6, 0.9], [2e9, 2.1e9], 1.2055)


# frequency by period and the time constant after a vctrl step

def exponential_step(tau, f0=2.6e9, f1=2.67e9, t_step=4e-9, stop=24e-9, period=0.37e-9):
    times = np.arange(2.6e-9, stop, period)
    freqs = np.where(times < t_step, f0, f1 - (f1 - f0) * np.exp(-(times - t_step) / tau))
    return times, freqs


def test_frequency_track_of_a_clock_whose_period_changes():
    rising = 1e-9 + np.cumsum([T] * 5 + [1.1 * T] * 5)
    t, v = clock(rising, high_time=0.4 * T)
    mids, freqs = ring.frequency_track(t, v)
    assert freqs[:4] == pytest.approx(1 / T, rel=1e-9)
    assert freqs[-4:] == pytest.approx(1 / (1.1 * T), rel=1e-9)
    assert mids[0] == pytest.approx(0.5 * (rising[0] + rising[1]), abs=1e-16)


def test_frequency_track_needs_three_rising_edges():
    t, v = clock([1e-9, 1e-9 + T], high_time=0.5 * T)
    with pytest.raises(ValueError):
        ring.frequency_track(t, v)


@pytest.mark.parametrize("tau", [1e-9, 2e-9, 3e-9])
def test_time_constant_of_an_exponential_step(tau):
    times, freqs = exponential_step(tau)
    assert ring.step_time_constant(times, freqs, 4e-9) == pytest.approx(tau, rel=0.03)


def test_time_constant_of_a_falling_step():
    times, freqs = exponential_step(2e-9, f0=2.67e9, f1=2.6e9)
    assert ring.step_time_constant(times, freqs, 4e-9, rising=False) == pytest.approx(2e-9, rel=0.03)


def test_time_constant_fails_where_the_frequency_moves_the_wrong_way():
    times, freqs = exponential_step(2e-9, f0=2.67e9, f1=2.6e9)
    with pytest.raises(ValueError, match="wrong way"):
        ring.step_time_constant(times, freqs, 4e-9, rising=True)
    times, freqs = exponential_step(2e-9)
    with pytest.raises(ValueError, match="wrong way"):
        ring.step_time_constant(times, freqs, 4e-9, rising=False)


def test_time_constant_fails_on_a_run_that_has_not_settled():
    times, freqs = exponential_step(15e-9)
    with pytest.raises(ValueError):
        ring.step_time_constant(times, freqs, 4e-9)


def test_time_constant_fails_on_no_move():
    times, freqs = exponential_step(2e-9, f1=2.6e9)
    with pytest.raises(ValueError):
        ring.step_time_constant(times, freqs, 4e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "unsorted", "lengths"])
def test_time_constant_fails_on_garbled_input(garble):
    times, freqs = exponential_step(2e-9)
    if garble == "nan":
        freqs[20] = np.nan
    elif garble == "short":
        times, freqs = times[:12], freqs[:12]
    elif garble == "unsorted":
        times[[10, 11]] = times[[11, 10]]
    else:
        freqs = freqs[:-1]
    with pytest.raises(FAILS):
        ring.step_time_constant(times, freqs, 4e-9)


# temperature check

def test_temperature_margin_of_bands_that_just_reach():
    cold, hot = (2.9e9, 3.0e9, 3.1e9), (2.8e9, 2.9e9, 3.0e9)
    assert ring.temperature_margin_pct(cold, hot) == pytest.approx(0.0, abs=1e-9)


def test_temperature_margin_is_the_least_of_both_picks_in_either_order():
    cold, hot = (2.9e9, 3.0e9, 3.1e9), (2.85e9, 2.95e9, 3.05e9)
    expected = 100 * (3.05 / 3.0 - 1)
    assert ring.temperature_margin_pct(cold, hot) == pytest.approx(expected, rel=1e-9)
    assert ring.temperature_margin_pct(hot, cold) == pytest.approx(expected, rel=1e-9)


def test_temperature_margin_is_negative_out_of_reach():
    cold, hot = (2.9e9, 3.0e9, 3.1e9), (2.6e9, 2.7e9, 2.8e9)
    assert ring.temperature_margin_pct(cold, hot) == pytest.approx(100 * (1 - 2.9 / 2.7), rel=1e-9)
    assert ring.temperature_margin_pct(cold, hot) < 0


@pytest.mark.parametrize("cold", [(3.0e9, 2.9e9, 3.1e9), (2.9e9, np.nan, 3.1e9), (2.9e9, 3.0e9), (-1.0, 3.0e9, 3.1e9)])
def test_temperature_margin_fails_on_garbled_input(cold):
    with pytest.raises(FAILS):
        ring.temperature_margin_pct(cold, (2.8e9, 2.9e9, 3.0e9))


# tap_buf's least Vce

def test_least_vce_names_the_device_and_its_lowest_sample():
    vce = np.array([[0.90, 0.80, 0.70], [0.55, 0.85, 0.72], [0.88, 0.61, 0.75]])
    assert ring.least_vce(vce, ["Q1", "Q2", "Q3"]) == (pytest.approx(0.55), "Q1")


def test_least_vce_is_the_least_in_either_order():
    vce = np.array([[0.62, 0.41], [0.70, 0.90]])
    assert ring.least_vce(vce, ["Q5", "Q6"]) == (pytest.approx(0.41), "Q6")
    assert ring.least_vce(vce[:, ::-1], ["Q6", "Q5"]) == (pytest.approx(0.41), "Q6")


def test_least_vce_keeps_a_negative_vce():
    vce = np.array([[0.3, -0.05], [0.2, 0.4]])
    assert ring.least_vce(vce, ["Q1", "Q2"]) == (pytest.approx(-0.05), "Q2")


@pytest.mark.parametrize("vce, devices", [
    (np.array([[0.5, np.nan]]), ["Q1", "Q2"]),
    (np.array([[0.5, 0.6]]), ["Q1"]),
    (np.array([[0.5, 0.6]]), ["Q1", "Q2", "Q3"]),
    (np.empty((0, 2)), ["Q1", "Q2"]),
    (np.array([0.5, 0.6]), ["Q1", "Q2"]),
    ([["0.5", "low"]], ["Q1", "Q2"]),
])
def test_least_vce_rejects_garbled_input(vce, devices):
    with pytest.raises(FAILS):
        ring.least_vce(vce, devices)


def test_tap_buf_devices_match_the_netlist():
    netlist = pathlib.Path(__file__).resolve().parents[1] / "build/netlist/tap_buf.spice"
    ports = dict(zip("in_p in_n out_p out_n vbn vcc vss".split(), ring.TAP_PORTS.split()))
    found = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XQ") and fields[-2] == "npn13G2":
            collector, _base, emitter = (ports.get(node, f"xtap.{node}") for node in fields[1:4])
            found[fields[0][1:]] = (collector, emitter)
    assert found == ring.TAP_HBTS


def test_tap_deck_copies_stage_3_and_vbn_on_rising_times():
    # wrdata columns: time before each of n1p..n3n, then vbn; one time repeated at a breakpoint
    t = np.array([0.0, 1e-12, 1e-12, 3e-12, 5e-12])
    data = np.zeros((t.size, 14))
    data[:, 0::2] = t[:, None]
    data[:, 9] = [2.1, 2.2, 2.2, 2.3, 2.4]
    data[:, 11] = [2.4, 2.3, 2.3, 2.2, 2.1]
    data[:, 13] = 0.8
    text = ring.tap_deck(data)
    sources = {}
    for name in ("vin_p", "vin_n", "vbias"):
        start = text.index(f"{name} ")
        lines = text[start:text.index("+ )", start)].splitlines()[1:]
        body = " ".join(line.removeprefix("+ ") for line in lines).split()
        sources[name] = np.array(body, dtype=float).reshape(-1, 2)
    for name, expected in (("vin_p", [2.1, 2.2, 2.3, 2.4]), ("vin_n", [2.4, 2.3, 2.2, 2.1]), ("vbias", [0.8] * 4)):
        assert list(sources[name][:, 0]) == pytest.approx([0.0, 1e-12, 3e-12, 5e-12])
        assert list(sources[name][:, 1]) == pytest.approx(expected)
    assert "xtap tap_in_p tap_in_n tap_out_p tap_out_n tap_vbn vcct vss tap_buf" in text
    assert text.count(" tap_out_p inj_channel vss sg13_hv_nmos w=7u l=0.45u ng=2") == ring.INJECTORS
