"""sel_gen bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import sel_gen  # noqa: E402

T = sel_gen.T
PS = 1e-12
RAMP = 20 * PS

# numpy's own errors on bad input count as a failure too
FAILS = (ValueError, TypeError, IndexError, KeyError)

# synthetic chain, times from the clock edge that the gate is cut from
WINDOW_OPEN = 90 * PS
WINDOW_CLOSE = 250 * PS
HALF_WIDTH = (WINDOW_CLOSE - WINDOW_OPEN) / 2
GATE_RISE = T / 2 + 30 * PS
GATE_OFFSET = {1: 10 * PS, 2: -10 * PS}
WINDOW_OFFSET = {1: -5 * PS, 2: 5 * PS}
REF_EXTRA = {0: 25 * PS, 1: 20 * PS}
# in_window is set for a reference edge less than 88 ps from the window centre
EARLIEST = -88 * PS
LATEST = 88 * PS
VCC_CURRENT = 12e-3
VDDL_CURRENT = 3e-3
VDDL = 1.2
SUPPRESSED = 3
SWEPT = range(len(sel_gen.PLAN) - len(sel_gen.SWEEP), len(sel_gen.PLAN))


def differential(t, rises, falls, swing=0.3):
    """Piecewise-linear level, +swing after each rise and -swing after each fall."""
    points = [(t[0], -swing)]
    for edge in rises:
        points += [(edge - RAMP / 2, -swing), (edge + RAMP / 2, swing)]
    for edge in falls:
        points += [(edge - RAMP / 2, swing), (edge + RAMP / 2, -swing)]
    points.sort()
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def cut_edge(cycle):
    """Clock edge that the gate of a plan cycle is cut from."""
    return sel_gen.expected_gate(cycle, sel_gen.PLAN[cycle]["delay"]) - T / 2


def ref_edge(cycle):
    centre = cut_edge(cycle) + (WINDOW_OPEN + WINDOW_CLOSE) / 2 + WINDOW_OFFSET.get(cycle, 0.0)
    return centre + sel_gen.PLAN[cycle]["ref"] + REF_EXTRA.get(cycle, 0.0)


def bench_data(window_cycles=None, gate_cycles=None, ref_cycles=None, stop=None, earliest=EARLIEST,
               latest=LATEST):
    """wrdata columns of a sel_gen run with known window, gate and reference edges."""
    cycles = range(len(sel_gen.PLAN))
    window_cycles = [k for k in cycles if k != SUPPRESSED] if window_cycles is None else window_cycles
    gate_cycles = cycles if gate_cycles is None else gate_cycles
    ref_cycles = cycles if ref_cycles is None else ref_cycles
    # read times run past the bench's own stop time, so the data runs on
    stop = sel_gen.START + (len(sel_gen.PLAN) + 1) * sel_gen.CYCLE if stop is None else stop
    t = np.arange(0, stop, 1 * PS)

    # clock
    clock_rises = T * np.arange(1, int(stop / T) + 1)
    clk = differential(t, clock_rises, clock_rises + T / 2)

    # window, gate, reference and in_window per cycle
    window_rises, window_falls, gate_rises, gate_falls, ref_rises = [], [], [], [], []
    in_window = np.zeros_like(t)
    for cycle in cycles:
        edge = cut_edge(cycle)
        if cycle in window_cycles:
            window_rises.append(edge + WINDOW_OPEN + WINDOW_OFFSET.get(cycle, 0.0))
            window_falls.append(edge + WINDOW_CLOSE + WINDOW_OFFSET.get(cycle, 0.0))
        if cycle in gate_cycles:
            gate_rises.append(edge + GATE_RISE + GATE_OFFSET.get(cycle, 0.0))
            gate_falls.append(edge + GATE_RISE + GATE_OFFSET.get(cycle, 0.0) + T)
        if cycle in ref_cycles:
            ref_rises.append(ref_edge(cycle))
            offset = sel_gen.PLAN[cycle]["ref"] + REF_EXTRA.get(cycle, 0.0)
            if cycle in window_cycles and earliest < offset < latest:
                in_window[(t > ref_edge(cycle) + 1e-9) & (t < ref_edge(cycle) + sel_gen.CYCLE - 50 * PS)] = VDDL
    sel = differential(t, window_rises, window_falls)
    gate = differential(t, gate_rises, gate_falls)
    ref = differential(t, ref_rises, [r + sel_gen.CYCLE / 2 for r in ref_rises])
    ivcc = np.where(t > sel_gen.START, -VCC_CURRENT, -50e-3)
    ivddl = np.where(t > sel_gen.START, -VDDL_CURRENT, -20e-3)

    # wrdata layout: time and value for each vector
    values = [2.35 + clk / 2, 2.35 - clk / 2, 2.35 + sel / 2, 2.35 - sel / 2,
              2.35 + gate / 2, 2.35 - gate / 2, in_window, ivcc, 2.35 + ref / 2, 2.35 - ref / 2, ivddl]
    return np.column_stack([column for value in values for column in (t, value)])


def figures(data):
    return sel_gen.measure(data, VDDL)


@pytest.fixture(scope="module")
def result():
    return figures(bench_data())


# crossings

def test_crossings_at_a_level_in_both_directions():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([1.1, 1.5, 1.4, 1.0])
    assert sel_gen.crossings(t, v, 1.2) == pytest.approx([0.25e-9], abs=1e-18)
    assert sel_gen.crossings(t, v, 1.2, rising=False) == pytest.approx([2.5e-9], abs=1e-18)


def test_crossings_of_a_pulse_train():
    t = np.arange(0, 5e-9, 1 * PS)
    rises = 0.5e-9 + T * np.arange(10)
    v = differential(t, rises, rises + 0.3 * T)
    assert np.allclose(sel_gen.crossings(t, v), rises, rtol=0, atol=1e-3 * PS)
    assert np.allclose(sel_gen.crossings(t, v, rising=False), rises + 0.3 * T, rtol=0, atol=1e-3 * PS)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, np.nan, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
    ([0.0, 1.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
])
def test_crossings_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        sel_gen.crossings(t, v)


# first and last in a span

def test_first_after_and_last_before_keep_the_span_ends():
    times = [1.0, 2.0, 3.0, 4.0]
    assert sel_gen.first_after(times, 2.0) == 2.0
    assert sel_gen.first_after(times, 2.5, 4.0) == 3.0
    assert sel_gen.first_after(times, 3.5, 4.0) is None
    assert sel_gen.last_before(times, 4.0) == 3.0
    assert sel_gen.last_before(times, 3.5, 2.0) == 3.0
    assert sel_gen.last_before(times, 2.0, 1.5) is None


@pytest.mark.parametrize("times", [
    [3.0, 2.0],
    [1.0, np.nan, 3.0],
])
def test_first_after_rejects_garbled_times(times):
    with pytest.raises(FAILS):
        sel_gen.first_after(times, 1.5)


@pytest.mark.parametrize("times", [
    [2.0, 1.0],
    [1.0, np.nan],
])
def test_last_before_rejects_garbled_times(times):
    with pytest.raises(FAILS):
        sel_gen.last_before(times, 3.0)


# pulses

def test_pulses_pair_each_rise_with_its_fall():
    t = np.arange(0, 3e-9, 1 * PS)
    v = differential(t, [0.5e-9, 1.5e-9], [0.6e-9, 1.8e-9])
    found = sel_gen.pulses(t, v, 0.0, 3e-9)
    assert np.allclose(found, [(0.5e-9, 0.6e-9), (1.5e-9, 1.8e-9)], rtol=0, atol=1e-3 * PS)


def test_pulses_keep_rises_inside_the_span():
    t = np.arange(0, 3e-9, 1 * PS)
    v = differential(t, [0.5e-9, 1.5e-9], [0.6e-9, 2.5e-9])
    found = sel_gen.pulses(t, v, 1.0e-9, 2.0e-9)
    assert np.allclose(found, [(1.5e-9, 2.5e-9)], rtol=0, atol=1e-3 * PS)


def test_pulse_without_a_fall_is_dropped():
    t = np.arange(0, 3e-9, 1 * PS)
    v = differential(t, [0.5e-9, 2.5e-9], [0.6e-9])
    assert len(sel_gen.pulses(t, v, 0.0, 3e-9)) == 1


def test_low_going_pulse_is_not_a_pulse():
    t = np.arange(0, 3e-9, 1 * PS)
    v = -differential(t, [0.5e-9], [0.8e-9])
    assert sel_gen.pulses(t, v, 0.0, 3e-9) == []


def test_flat_signal_has_no_pulses():
    t = np.arange(0, 3e-9, 1 * PS)
    assert sel_gen.pulses(t, np.full(t.size, -0.3), 0.0, 3e-9) == []


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, np.nan, 1.0, -1.0]),
])
def test_pulses_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        sel_gen.pulses(t, v, 0.0, 3.0)


# value at a time

def test_value_at_interpolates():
    assert sel_gen.value_at([0.0, 1e-9, 2e-9], [0.0, 1.2, 0.0], 0.25e-9) == pytest.approx(0.3)
    assert sel_gen.value_at([0.0, 1e-9, 2e-9], [0.0, 1.2, 0.0], 1.75e-9) == pytest.approx(0.3)


@pytest.mark.parametrize("t, v, at", [
    ([], [], 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.2], 1.5),
    ([0.0, 1.0, 2.0], [0.0, 1.2, 1.2], 5.0),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.2], 1.5),
    ([0.0, 2.0, 1.0], [0.0, 1.2, 0.0], 1.5),
])
def test_value_at_rejects_garbled_input(t, v, at):
    with pytest.raises(FAILS):
        sel_gen.value_at(t, v, at)


# boundaries of the span read as 1

@pytest.mark.parametrize("points", [
    [(-20 * PS, 0), (-10 * PS, 1), (5 * PS, 1), (10 * PS, 1), (25 * PS, 0)],
    [(25 * PS, 0), (10 * PS, 1), (-20 * PS, 0), (5 * PS, 1), (-10 * PS, 1)],
])
def test_boundaries_at_midpoints_in_any_order(points):
    early, late = sel_gen.boundaries(points)
    assert early == pytest.approx(-15 * PS, abs=1e-6 * PS)
    assert late == pytest.approx(17.5 * PS, abs=1e-6 * PS)


def test_boundaries_open_at_a_sweep_end():
    late = pytest.approx(5 * PS, abs=1e-6 * PS)
    early = pytest.approx(-5 * PS, abs=1e-6 * PS)
    assert sel_gen.boundaries([(-10 * PS, 1), (0.0, 1), (10 * PS, 0)]) == (None, late)
    assert sel_gen.boundaries([(-10 * PS, 0), (0.0, 1), (10 * PS, 1)]) == (early, None)


def test_boundary_beyond_the_largest_gap_is_not_seen():
    points = [(-60 * PS, 0), (-10 * PS, 1), (0.0, 1), (10 * PS, 0)]
    assert sel_gen.boundaries(points) == (None, pytest.approx(5 * PS, abs=1e-6 * PS))
    assert sel_gen.boundaries(points, max_gap=60 * PS)[0] == pytest.approx(-35 * PS, abs=1e-6 * PS)


def test_boundaries_without_ones():
    assert sel_gen.boundaries([(-10 * PS, 0), (10 * PS, 0)]) == (None, None)


@pytest.mark.parametrize("points", [
    [],
    [(-20 * PS, 0), (-10 * PS, None), (0.0, 1), (10 * PS, 1), (20 * PS, 0)],
    [(-20 * PS, 0), (np.nan, 1), (0.0, 1), (10 * PS, 1), (20 * PS, 0)],
    [(-20 * PS, 0), (-10 * PS, 1), (0.0, 0), (10 * PS, 1), (20 * PS, 0)],
])
def test_boundaries_reject_garbled_points(points):
    with pytest.raises(FAILS):
        sel_gen.boundaries(points)


# figures from a run

def sweep_span():
    """Midpoints between the swept offsets read outside and inside, at both ends of the span."""
    offsets = sorted(sel_gen.SWEEP)
    inside = [EARLIEST < offset < LATEST for offset in offsets]
    first = inside.index(True)
    last = len(inside) - 1 - inside[::-1].index(True)
    return (offsets[first - 1] + offsets[first]) / 2, (offsets[last] + offsets[last + 1]) / 2


def test_window_and_gate_from_the_cut_edge(result):
    assert result["window_width_ps"] == pytest.approx(160, abs=0.01)
    assert result["clk_to_window_open_ps"] == pytest.approx(90, abs=0.01)
    assert result["clk_to_window_close_ps"] == pytest.approx(250, abs=0.01)
    assert result["clk_to_gate_ps"] == pytest.approx(GATE_RISE / PS, abs=0.01)
    assert result["clk_fall_to_gate_ps"] == pytest.approx((GATE_RISE - T / 2) / PS, abs=0.01)
    assert result["gate_width_ps"] == pytest.approx(T / PS, abs=0.01)
    assert result["window_centre_to_gate_ps"] == pytest.approx(GATE_RISE / PS - 170, abs=0.01)


def test_delay_steps_in_cycle_order(result):
    assert result["delay_step_1_ps"] == pytest.approx(T / PS + 10, abs=0.01)
    assert result["delay_step_2_ps"] == pytest.approx(T / PS - 20, abs=0.01)
    assert result["window_step_1_ps"] == pytest.approx(T / PS - 5, abs=0.01)
    assert result["window_step_2_ps"] == pytest.approx(T / PS + 10, abs=0.01)


def test_reference_from_window_centre(result):
    assert result["ref_inside_from_centre_ps"] == pytest.approx(25, abs=0.01)
    assert result["ref_outside_from_centre_ps"] == pytest.approx((T / 2 + 20 * PS) / PS, abs=0.01)
    assert result["in_window_inside"] == 1
    assert result["in_window_outside"] == 0
    assert result["in_window_suppressed"] == 0


def test_in_window_span_from_the_sweep(result):
    # thresholds at -88 and +88 ps put the span 7.5 ps beyond each window edge
    early, late = sweep_span()
    assert (early, late) == (pytest.approx(-87.5 * PS, abs=1e-3 * PS), pytest.approx(87.5 * PS, abs=1e-3 * PS))
    assert result["in_window_open_offset_ps"] == pytest.approx((early + HALF_WIDTH) / PS, abs=0.01)
    assert result["in_window_close_offset_ps"] == pytest.approx((late - HALF_WIDTH) / PS, abs=0.01)


def test_suppress_and_supply(result):
    assert result["suppress_ok"] == 1
    assert result["vcc_current_ma"] == pytest.approx(VCC_CURRENT * 1e3)
    assert result["vddl_current_ma"] == pytest.approx(VDDL_CURRENT * 1e3)


def test_select_levels(result):
    assert result["sel_high_v"] == pytest.approx(2.5)
    assert result["sel_swing_mv"] == pytest.approx(300)


def test_window_in_suppressed_cycle_fails_suppress():
    data = bench_data(window_cycles=range(len(sel_gen.PLAN)))
    result = figures(data)
    assert result["suppress_ok"] == 0
    assert result["in_window_suppressed"] == 1


def test_missing_gate_in_suppressed_cycle_fails_suppress():
    gates = [k for k in range(len(sel_gen.PLAN)) if k != SUPPRESSED]
    assert figures(bench_data(gate_cycles=gates))["suppress_ok"] == 0


def _all_but(cycle):
    return [k for k in range(len(sel_gen.PLAN)) if k != cycle]


@pytest.mark.parametrize("make", [
    lambda: bench_data(window_cycles=[k for k in _all_but(0) if k != SUPPRESSED]),
    lambda: bench_data(window_cycles=[k for k in _all_but(SWEPT[2]) if k != SUPPRESSED]),
    lambda: bench_data(gate_cycles=_all_but(1)),
    lambda: bench_data(ref_cycles=_all_but(0)),
    lambda: bench_data(ref_cycles=_all_but(1)),
    lambda: bench_data(ref_cycles=_all_but(SWEPT[4])),
    lambda: bench_data()[:, :16],
    lambda: bench_data()[:0],
], ids=["window 0", "swept window", "gate 1", "reference 0", "reference 1", "swept reference", "columns", "rows"])
def test_missing_edges_fail_the_figures(make):
    data = make()
    with pytest.raises(FAILS):
        figures(data)


def test_sweep_without_a_boundary_fails():
    with pytest.raises(FAILS):
        figures(bench_data(earliest=-1e-9, latest=1e-9))


def test_missing_reference_in_suppressed_cycle_fails():
    with pytest.raises(FAILS):
        figures(bench_data(ref_cycles=_all_but(SUPPRESSED)))


def test_reads_after_the_run_fail():
    stop = sel_gen.START + len(sel_gen.PLAN) * sel_gen.CYCLE
    with pytest.raises(FAILS):
        figures(bench_data(stop=stop))


def _with_nan(column, at):
    data = bench_data()
    data[np.abs(data[:, 0] - at) < 2 * PS, column] = np.nan
    return data


# in_window is read a cycle less 100 ps after each reference edge
READ_TIME = ref_edge(0) + sel_gen.CYCLE - 100 * PS


@pytest.mark.parametrize("column, at", [
    (13, READ_TIME),
    (15, 9e-9),
], ids=["in_window", "supply"])
def test_nan_samples_fail_the_figures(column, at):
    data = _with_nan(column, at)
    with pytest.raises(FAILS):
        figures(data)
