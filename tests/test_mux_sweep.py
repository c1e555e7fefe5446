"""Reference sweep measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mux_sweep  # noqa: E402

PS = 1e-12
NS = 1e-9
RING = 333 * PS
DELAY = 55 * PS


def ring_edges(count=120, start=1 * NS):
    rise = start + RING * np.arange(count)
    return rise, rise + RING / 2


def mux_output(rise, fall, replaced=None, delay=57 * PS, after_move=0.0, before_move=0.0):
    """Output edges one normal delay after the ring's, with one edge replaced.

    replaced is (ring index, reference time); the reference then sets that
    rise, and the falls either side may move.
    """
    out_rise = rise + DELAY
    out_fall = fall + DELAY
    if replaced is not None:
        index, ref = replaced
        out_rise = out_rise.copy()
        out_fall = out_fall.copy()
        out_rise[index] = ref + delay
        out_fall[index] += after_move
        out_fall[index - 1] += before_move
    return out_rise, out_fall


# known answers

@pytest.mark.parametrize("offset", [-40 * PS, 0.0, 25 * PS])
def test_offset_and_delay_of_a_clean_replacement(offset):
    rise, fall = ring_edges()
    ref = rise[60] + offset
    out_rise, out_fall = mux_output(rise, fall, (60, ref))
    table, normal = mux_sweep.replacements([ref], rise, fall, out_rise, out_fall)
    assert normal == pytest.approx(DELAY, abs=0.01 * PS)
    assert table["offset"][0] == pytest.approx(offset, abs=0.01 * PS)
    assert table["delay"][0] == pytest.approx(57 * PS, abs=0.01 * PS)
    assert table["before"][0] == pytest.approx(0.0, abs=0.01 * PS)
    assert table["after"][0] == pytest.approx(0.0, abs=0.01 * PS)
    assert not table["stopped"][0]


def test_late_next_fall_and_early_previous_fall_keep_their_signs():
    rise, fall = ring_edges()
    ref = rise[60] + 10 * PS
    out_rise, out_fall = mux_output(rise, fall, (60, ref), after_move=10 * PS, before_move=-3 * PS)
    table, _ = mux_sweep.replacements([ref], rise, fall, out_rise, out_fall)
    assert table["after"][0] == pytest.approx(10 * PS, abs=0.01 * PS)
    assert table["before"][0] == pytest.approx(-3 * PS, abs=0.01 * PS)


def test_ring_falls_in_place_of_rises_fail():
    # with the pairs swapped no output fall follows a ring fall within half a period
    rise, fall = ring_edges()
    ref = rise[60] + 10 * PS
    out_rise, out_fall = mux_output(rise, fall, (60, ref))
    with pytest.raises(ValueError):
        mux_sweep.replacements([ref], fall, rise, out_rise, out_fall)


def test_output_falls_in_place_of_rises_move_the_delay():
    rise, fall = ring_edges()
    ref = rise[60] + 10 * PS
    out_rise, out_fall = mux_output(rise, fall, (60, ref))
    table, _ = mux_sweep.replacements([ref], rise, fall, out_fall, out_fall)
    assert abs(table["delay"][0] - 57 * PS) > 100 * PS


def test_a_stopped_ring_is_flagged():
    rise, fall = ring_edges()
    ref = rise[60] - 60 * PS
    keep = rise < rise[60]
    out_rise, out_fall = mux_output(rise, fall, (60, ref))
    table, _ = mux_sweep.replacements([ref], rise[keep | (rise == rise[60])], fall[fall < rise[60]],
                                      out_rise[:61], out_fall[:60])
    assert table["stopped"][0]
    assert np.isnan(table["after"][0])


# the judgement

def test_judge_takes_the_largest_move_either_way():
    table = dict(offset=np.array([-10, 0, 10, 80]) * PS, delay=np.array([55, 57, 60, 20]) * PS,
                 before=np.array([0.5, 0.0, -2.0, 30.0]) * PS, after=np.array([0.0, 0.3, 0.0, 0.0]) * PS,
                 stopped=np.array([False] * 4))
    result = mux_sweep.judge(table)
    assert result["worst_move"] == pytest.approx(2 * PS)
    assert result["delay_spread"] == pytest.approx(5 * PS)
    assert result["points"] == 3
    assert not result["passed"]
    reverse = {name: values[::-1] for name, values in table.items()}
    assert mux_sweep.judge(reverse)["worst_move"] == pytest.approx(2 * PS)


def test_judge_passes_small_moves():
    table = dict(offset=np.array([-10, 10]) * PS, delay=np.array([55, 56]) * PS,
                 before=np.array([0.5, -0.2]) * PS, after=np.array([0.1, 0.9]) * PS, stopped=np.array([False, False]))
    assert mux_sweep.judge(table)["passed"]


def test_judge_fails_a_stopped_ring_inside():
    table = dict(offset=np.array([-10, 10]) * PS, delay=np.array([55, 56]) * PS,
                 before=np.array([0.0, 0.0]) * PS, after=np.array([0.0, np.nan]), stopped=np.array([False, True]))
    result = mux_sweep.judge(table)
    assert not result["passed"]
    assert result["worst_move"] == np.inf


def test_judge_needs_a_point_inside():
    table = dict(offset=np.array([80.0]) * PS, delay=np.array([20.0]) * PS, before=np.array([0.0]),
                 after=np.array([0.0]), stopped=np.array([False]))
    with pytest.raises(ValueError):
        mux_sweep.judge(table)


# bad input

def test_missing_output_edges_fail():
    rise, fall = ring_edges()
    with pytest.raises(ValueError):
        mux_sweep.replacements([rise[60]], rise, fall, [], fall + DELAY)


def test_nan_edges_fail():
    rise, fall = ring_edges()
    bad = rise.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        mux_sweep.replacements([rise[60]], bad, fall, rise + DELAY, fall + DELAY)


def test_reference_far_from_the_ring_counts_as_a_stopped_ring():
    rise, fall = ring_edges()
    table, _ = mux_sweep.replacements([rise[60], rise[-1] + 5 * NS], rise, fall, rise + DELAY, fall + DELAY)
    assert list(table["stopped"]) == [False, True]
    assert np.isnan(table["offset"][1])
    assert not mux_sweep.judge(table)["passed"]


# the plan

def test_plan_covers_half_a_ring_period_each_way():
    runs = mux_sweep.plan(RING)
    offsets = sorted({round(value / PS) for run in runs for value in run})
    assert offsets[0] == -165 and offsets[-1] == 165
    assert all(run[0] == 0.0 for run in runs)
    far = [run for run in runs if max(abs(v) for v in run) > 100 * PS]
    assert all(run[2] == 0.0 for run in far)


# the reference's edge shifts

def shift_at(expression, tau, drift_ns):
    """Evaluate the deck's shift expression at tau after the first edge."""
    text = expression.replace("v(t_first)*1e-9", "0").replace("v(t_drift)", repr(drift_ns)).replace("time", repr(tau))
    return eval(text)


def test_edge_shift_adds_each_offset_and_the_drift_once_per_edge():
    import loop
    expression = loop.edge_shift([1 * PS, 5 * PS, -10 * PS])
    drift_ns = 0.002
    assert shift_at(expression, 1 * NS, drift_ns) == pytest.approx(1 * PS)
    assert shift_at(expression, 9 * NS, drift_ns) == pytest.approx(1 * PS + 5 * PS + 2 * PS)
    assert shift_at(expression, 19 * NS, drift_ns) == pytest.approx(1 * PS + 5 * PS - 10 * PS + 4 * PS)


def test_no_offsets_leave_the_reference_alone():
    import loop
    assert loop.edge_shift(None) == "0"
    assert loop.edge_shift([]) == "0"
