"""PFD gain bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pfd_gain  # noqa: E402

PS = 1e-12
NS = 1e-9
T_REF = 10 * NS
RING = T_REF / 30


def reference(count=5, start=1 * NS):
    return start + T_REF * np.arange(count)


def ring(first_error, period=RING, ref_edges=None):
    """Ring edges from two periods before the first reference edge to two past the last."""
    ref_edges = reference() if ref_edges is None else ref_edges
    start = ref_edges[0] + first_error - 2 * period
    count = int((ref_edges[-1] - start) / period) + 4
    return start + period * np.arange(count)


# free-running errors

@pytest.mark.parametrize("error", [12 * PS, -20 * PS, 70 * PS, -70 * PS])
def test_free_running_error_of_a_locked_ring(error):
    assert np.allclose(pfd_gain.free_running_errors(reference(), ring(error), T_REF), error, atol=0.01 * PS)


def test_free_running_error_grows_with_a_fast_ring():
    # 1e-3 short a period is 10 ps a reference cycle
    period = RING * (1 - 1e-3)
    expected = (12 - 10 * np.arange(5)) * PS
    errors = pfd_gain.free_running_errors(reference(), ring(12 * PS, period), T_REF)
    assert np.allclose(errors, expected, atol=0.01 * PS)


def test_free_running_error_grows_with_a_slow_ring():
    period = RING * (1 + 1e-3)
    expected = (-12 + 10 * np.arange(5)) * PS
    errors = pfd_gain.free_running_errors(reference(), ring(-12 * PS, period), T_REF)
    assert np.allclose(errors, expected, atol=0.01 * PS)


@pytest.mark.parametrize("error", [100 * PS, -100 * PS])
def test_ring_edge_beyond_the_mux_clamp_gives_nan(error):
    assert np.all(np.isnan(pfd_gain.free_running_errors(reference(), ring(error), T_REF)))


def test_reference_edge_past_the_ring_edges_gives_nan():
    ref_edges = reference()
    # the last reference edge lies 1 ns past the ring edges, well inside half a reference period
    ring_edges = ring(12 * PS)
    ring_edges = ring_edges[ring_edges < ref_edges[-1] - 1 * NS]
    errors = pfd_gain.free_running_errors(ref_edges, ring_edges, T_REF)
    assert np.allclose(errors[:-1], 12 * PS, atol=0.01 * PS)
    assert np.isnan(errors[-1])


def test_ring_slower_than_the_reference_is_refused():
    with pytest.raises(ValueError):
        pfd_gain.free_running_errors(reference(), reference(start=1 * NS + 12 * PS)[::2], T_REF)


@pytest.mark.parametrize("ref_edges, ring_edges", [
    ([], ring(12 * PS)),
    (reference(), []),
    (reference(), [1 * NS]),
    ([1 * NS, np.nan, 21 * NS], ring(12 * PS)),
    (reference(), np.where(np.arange(ring(12 * PS).size) == 5, np.nan, ring(12 * PS))),
    (reference()[::-1], ring(12 * PS)),
    (reference(), ring(12 * PS)[::-1]),
    (reference().reshape(1, -1), ring(12 * PS)),
    (reference(), ring(12 * PS).reshape(1, -1)),
])
def test_free_running_errors_reject_garbled_edges(ref_edges, ring_edges):
    with pytest.raises(ValueError):
        pfd_gain.free_running_errors(ref_edges, ring_edges, T_REF)


# gain

def test_gain_of_a_faithful_pfd():
    ratio, difference = pfd_gain.gain([9 * PS, 11 * PS], [-1 * PS, 1 * PS], [49 * PS, 51 * PS], [39 * PS, 41 * PS])
    assert ratio == pytest.approx(1.0, abs=1e-9)
    assert difference == pytest.approx(40 * PS, abs=1e-3 * PS)


def test_gain_of_a_pfd_with_half_the_change():
    ratio, difference = pfd_gain.gain([10 * PS], [0.0], [50 * PS], [20 * PS])
    assert ratio == pytest.approx(0.5, abs=1e-9)
    assert difference == pytest.approx(40 * PS, abs=1e-3 * PS)


def test_gain_keeps_its_value_with_the_runs_swapped():
    ratio, difference = pfd_gain.gain([50 * PS], [40 * PS], [10 * PS], [0.0])
    assert ratio == pytest.approx(1.0, abs=1e-9)
    assert difference == pytest.approx(-40 * PS, abs=1e-3 * PS)


def test_gain_of_an_inverted_pfd_is_negative():
    ratio, _ = pfd_gain.gain([10 * PS], [0.0], [50 * PS], [-40 * PS])
    assert ratio == pytest.approx(-1.0, abs=1e-9)


def test_gain_ignores_a_static_offset():
    ratio, _ = pfd_gain.gain([10 * PS], [18 * PS], [50 * PS], [58 * PS])
    assert ratio == pytest.approx(1.0, abs=1e-9)


def test_gain_refuses_equal_free_running_errors():
    with pytest.raises(ValueError):
        pfd_gain.gain([30 * PS, 30 * PS], [0.0, 0.0], [30 * PS, 30 * PS], [40 * PS, 40 * PS])


@pytest.mark.parametrize("free_a, pfd_a, free_b, pfd_b", [
    ([], [0.0], [50 * PS], [40 * PS]),
    ([10 * PS], [0.0], [50 * PS], []),
    ([10 * PS, np.nan], [0.0, 0.0], [50 * PS, 50 * PS], [40 * PS, 40 * PS]),
    ([10 * PS], [np.inf], [50 * PS], [40 * PS]),
    ([[10 * PS]], [[0.0]], [[50 * PS]], [[40 * PS]]),
    ([10 * PS, 10 * PS], [0.0], [50 * PS], [40 * PS]),
    ([10 * PS], [0.0], [50 * PS], [40 * PS, 40 * PS]),
])
def test_gain_rejects_garbled_errors(free_a, pfd_a, free_b, pfd_b):
    with pytest.raises(ValueError):
        pfd_gain.gain(free_a, pfd_a, free_b, pfd_b)


# reference edges per cycle

MUX = 1 * NS + T_REF * np.arange(6)
AT_PFD = MUX + 0.5 * NS


def test_one_edge_in_each_cycle():
    counts = pfd_gain.edges_per_cycle(MUX, AT_PFD)
    assert counts.tolist() == [1, 1, 1, 1, 1]


def test_missing_edge_gives_zero_in_its_cycle():
    counts = pfd_gain.edges_per_cycle(MUX, np.delete(AT_PFD, 2))
    assert counts.tolist() == [1, 1, 0, 1, 1]


def test_doubled_edge_gives_two_in_its_cycle():
    counts = pfd_gain.edges_per_cycle(MUX, np.sort(np.append(AT_PFD, AT_PFD[3] + 2 * NS)))
    assert counts.tolist() == [1, 1, 1, 2, 1]


def test_edge_on_a_mux_edge_starts_its_cycle():
    counts = pfd_gain.edges_per_cycle(MUX, MUX[:-1])
    assert counts.tolist() == [1, 1, 1, 1, 1]


def test_edges_outside_the_cycles_are_not_counted():
    counts = pfd_gain.edges_per_cycle(MUX, [MUX[0] - 1 * NS, AT_PFD[1], MUX[-1] + 1 * NS])
    assert counts.tolist() == [0, 1, 0, 0, 0]


def test_no_edges_give_zero_in_every_cycle():
    assert pfd_gain.edges_per_cycle(MUX, []).tolist() == [0, 0, 0, 0, 0]


@pytest.mark.parametrize("ref_mux, edges", [
    ([], AT_PFD),
    (MUX[:1], AT_PFD),
    (np.where(np.arange(MUX.size) == 2, np.nan, MUX), AT_PFD),
    (MUX[::-1], AT_PFD),
    (MUX.reshape(2, -1), AT_PFD),
    (MUX, np.where(np.arange(AT_PFD.size) == 2, np.nan, AT_PFD)),
    (MUX, AT_PFD[::-1]),
    (MUX, AT_PFD.reshape(2, -1)),
])
def test_edges_per_cycle_rejects_garbled_edges(ref_mux, edges):
    with pytest.raises(ValueError):
        pfd_gain.edges_per_cycle(ref_mux, edges)


# arm margins

ARM_RING = 333.3 * PS
# the reference leads the ring at 10 ns and trails it at 20 ns
REF_PFD = np.array([10 * NS, 20.02 * NS])
RING_PFD = np.array([10.02 * NS, 20 * NS])
UP_WIDTH = np.array([30 * PS, 60 * PS])
DN_WIDTH = np.array([50 * PS, 40 * PS])
EARLIER = np.array([10 * NS, 20 * NS])
LATER = np.array([10.02 * NS, 20.02 * NS])
ARM_RISES = np.concatenate([[1 * NS], EARLIER - 700 * PS])
ARM_FALLS = np.concatenate([[2 * NS], LATER + 1500 * PS])


def test_arm_margins_around_both_orders_of_edges():
    before, after = pfd_gain.arm_margins(ARM_RISES, ARM_FALLS, REF_PFD, RING_PFD, UP_WIDTH, DN_WIDTH, ARM_RING)
    assert np.allclose(before, [366.7 * PS, 366.7 * PS], atol=0.1 * PS)
    assert np.allclose(after, [1136.7 * PS, 1126.7 * PS], atol=0.1 * PS)


def test_arm_margins_with_the_reference_and_ring_exchanged():
    before, after = pfd_gain.arm_margins(ARM_RISES, ARM_FALLS, RING_PFD, REF_PFD, DN_WIDTH, UP_WIDTH, ARM_RING)
    assert np.allclose(before, [366.7 * PS, 366.7 * PS], atol=0.1 * PS)
    assert np.allclose(after, [1136.7 * PS, 1126.7 * PS], atol=0.1 * PS)


def test_short_arm_gives_negative_margins():
    rises = EARLIER - 200 * PS
    falls = LATER + 300 * PS
    before, after = pfd_gain.arm_margins(rises, falls, REF_PFD, RING_PFD, UP_WIDTH, DN_WIDTH, ARM_RING)
    assert np.allclose(before, [-133.3 * PS, -133.3 * PS], atol=0.1 * PS)
    assert np.allclose(after, [-63.3 * PS, -73.3 * PS], atol=0.1 * PS)


def test_missing_pulse_gives_no_overlap():
    before, after = pfd_gain.arm_margins(ARM_RISES, ARM_FALLS, REF_PFD, RING_PFD, [0.0, 60 * PS],
                                         [50 * PS, 40 * PS], ARM_RING)
    assert np.allclose(after, [1166.7 * PS, 1126.7 * PS], atol=0.1 * PS)


@pytest.mark.parametrize("rises, falls", [
    (EARLIER[1:] - 700 * PS, LATER + 1500 * PS),
    (EARLIER - 700 * PS, LATER[:1] + 1500 * PS),
    (EARLIER - 700 * PS, [10.01 * NS, LATER[1] + 1500 * PS]),
    ([9 * NS, EARLIER[1] - 700 * PS], [9.5 * NS, LATER[1] + 1500 * PS]),
    ([EARLIER[0] - 700 * PS, 10.01 * NS, EARLIER[1] - 700 * PS], [10.005 * NS, LATER[0] + 1500 * PS,
                                                                  LATER[1] + 1500 * PS]),
])
def test_arm_that_does_not_span_a_comparison_is_refused(rises, falls):
    with pytest.raises(ValueError):
        pfd_gain.arm_margins(rises, falls, REF_PFD, RING_PFD, UP_WIDTH, DN_WIDTH, ARM_RING)


@pytest.mark.parametrize("change", [
    dict(ref_pfd=REF_PFD[:1]),
    dict(ring_pfd=RING_PFD[:1]),
    dict(up_width=UP_WIDTH[:1]),
    dict(dn_width=np.append(DN_WIDTH, 40 * PS)),
    dict(ref_pfd=[]),
    dict(ref_pfd=[10 * NS, np.nan]),
    dict(up_width=[30 * PS, np.nan]),
    dict(ring_pfd=RING_PFD.reshape(1, -1)),
    dict(arm_rises=[]),
    dict(arm_falls=[]),
    dict(arm_rises=ARM_RISES[::-1]),
    dict(arm_falls=ARM_FALLS[::-1]),
    dict(arm_rises=np.append(ARM_RISES, np.nan)),
    dict(arm_falls=ARM_FALLS.reshape(1, -1)),
    dict(ring_period=0.0),
    dict(ring_period=-ARM_RING),
    dict(ring_period=np.nan),
])
def test_arm_margins_reject_garbled_input(change):
    arguments = dict(arm_rises=ARM_RISES, arm_falls=ARM_FALLS, ref_pfd=REF_PFD, ring_pfd=RING_PFD,
                     up_width=UP_WIDTH, dn_width=DN_WIDTH, ring_period=ARM_RING)
    arguments.update(change)
    with pytest.raises(ValueError):
        pfd_gain.arm_margins(**arguments)


# start aims

def test_start_targets_follow_the_aims():
    for n in (24, 27, 30):
        for target, aim in zip(pfd_gain.start_targets(n), pfd_gain.AIMS):
            assert n / target - T_REF == pytest.approx(aim, abs=0.01 * PS)


def test_fast_aim_gives_the_higher_rate():
    fast, slow = pfd_gain.start_targets(30)
    assert pfd_gain.AIMS[0] < pfd_gain.AIMS[1]
    assert fast > slow


def test_aims_leave_room_for_the_replaced_edge_and_keep_the_slow_side_short():
    # the free-running error moves by about 0.9 of the aims' spread, a ladder step by up to 6 ps a
    # cycle more either way, and it reads up to 30 ps slower than the aim
    fast, slow = pfd_gain.AIMS
    assert 0.9 * (slow - fast) >= pfd_gain.LEAST_DIFFERENCE + 2 * 6 * PS
    assert slow + 30 * PS <= 25 * PS


# ladder code of a searched vctrl

LADDER = pfd_gain.searches


def tap(code, vdd=2.5):
    return (LADDER.LADDER_ZERO + LADDER.LADDER_STEP * code) * vdd / 2.5


def test_nearest_preset_of_a_tap_is_its_code():
    for code in (0, 1, 64, 89, 127):
        assert pfd_gain.nearest_preset(tap(code), 2.5) == code


@pytest.mark.parametrize("fraction, code", [(0.4, 64), (0.6, 65), (-0.4, 64), (-0.6, 63)])
def test_nearest_preset_rounds_to_the_nearer_tap(fraction, code):
    assert pfd_gain.nearest_preset(tap(64 + fraction), 2.5) == code


def test_nearest_preset_of_the_midpoint():
    assert pfd_gain.nearest_preset(LADDER.V_MID, 2.5) == LADDER.MIDPOINT


@pytest.mark.parametrize("vdd", [2.375, 2.625])
def test_nearest_preset_follows_the_supply(vdd):
    # 5 % on a 1.2 V tap is about 6 codes
    for code in (20, 64, 100):
        assert pfd_gain.nearest_preset(tap(code, vdd), vdd) == code
    assert pfd_gain.nearest_preset(tap(64), vdd) != 64


@pytest.mark.parametrize("vctrl, code", [(0.0, 0), (0.55, 0), (1.85, 127), (3.3, 127)])
def test_nearest_preset_stays_on_the_ladder(vctrl, code):
    assert pfd_gain.nearest_preset(vctrl, 2.5) == code


@pytest.mark.parametrize("vctrl, vdd", [(np.nan, 2.5), (np.inf, 2.5), ("garbled", 2.5), (None, 2.5),
                                        (1.2, 0.0), (1.2, -2.5), (1.2, np.nan), (1.2, None)])
def test_nearest_preset_refuses_a_garbled_input(vctrl, vdd):
    with pytest.raises(ValueError):
        pfd_gain.nearest_preset(vctrl, vdd)


# runs without waveforms

FOUND = (np.zeros(3), {}, 1 * NS, dict(band=7, vctrl=1.2), 63)


def test_two_finished_runs_give_no_failure():
    assert pfd_gain.run_failures(30, dict(a=FOUND, b=FOUND)) == []


@pytest.mark.parametrize("outcomes", [
    dict(a=pfd_gain.searches.OutOfRange("no band reaches 3.0000 GHz"), b=FOUND),
    dict(a=FOUND, b=pfd_gain.searches.OutOfRange("no band reaches 3.0000 GHz")),
])
def test_out_of_range_run_fails_its_ratio(outcomes):
    failures = pfd_gain.run_failures(30, outcomes)
    assert len(failures) == 1
    assert "N = 30" in failures[0] and "out of range" in failures[0]


def test_both_runs_out_of_range_give_two_failures():
    error = pfd_gain.searches.OutOfRange("no band reaches 3.0000 GHz")
    assert len(pfd_gain.run_failures(30, dict(a=error, b=error))) == 2


def test_crashed_run_fails_its_ratio():
    failures = pfd_gain.run_failures(24, dict(a=FOUND, b=pfd_gain.spice.SimulationError("n24_b: no mux window")))
    assert failures == ["N = 24, run b: n24_b: no mux window"]


@pytest.mark.parametrize("outcomes", [dict(a=FOUND), dict(b=FOUND), {}])
def test_missing_run_is_refused(outcomes):
    with pytest.raises(ValueError):
        pfd_gain.run_failures(27, outcomes)


# judging a ratio

GOOD = dict(ratio_gain=1.04, difference=40 * PS, offset=-3 * PS, per_cycle=[1] * 10, before=300 * PS, after=800 * PS)


def judged(**change):
    return pfd_gain.judge(30, **dict(GOOD, **change))


def test_good_ratio_passes():
    assert judged() == []


@pytest.mark.parametrize("gain", [0.95, 1.08, 0.91, 1.09])
def test_gain_within_tolerance_passes(gain):
    assert judged(ratio_gain=gain) == []


@pytest.mark.parametrize("gain", [0.5, 2.0, 0.85, 1.15, -1.0, np.nan])
def test_gain_outside_tolerance_fails(gain):
    assert len(judged(ratio_gain=gain)) == 1


@pytest.mark.parametrize("difference", [40 * PS, -40 * PS])
def test_difference_of_either_sign_passes(difference):
    assert judged(difference=difference) == []


@pytest.mark.parametrize("difference", [25 * PS, -25 * PS, np.nan])
def test_small_difference_fails(difference):
    assert len(judged(difference=difference)) == 1


@pytest.mark.parametrize("offset, count", [(11 * PS, 0), (-11 * PS, 0), (13 * PS, 1), (-13 * PS, 1), (np.nan, 1)])
def test_static_offset_limit(offset, count):
    assert len(judged(offset=offset)) == count


@pytest.mark.parametrize("per_cycle", [[1, 1, 2, 1], [1, 0, 1, 1], [2, 2], [0], []])
def test_other_than_one_edge_a_cycle_fails(per_cycle):
    assert len(judged(per_cycle=per_cycle)) == 1


@pytest.mark.parametrize("before, after", [(-1 * PS, 800 * PS), (300 * PS, -1 * PS), (np.nan, 800 * PS)])
def test_short_arm_fails(before, after):
    assert len(judged(before=before, after=after)) == 1


def test_every_broken_case_is_counted():
    failures = judged(ratio_gain=0.5, difference=10 * PS, offset=20 * PS, per_cycle=[2], before=-1 * PS, after=-1 * PS)
    assert len(failures) == 5


# search trials

@pytest.mark.parametrize("rate", [2.3e9, 2.4e9, 3.0e9])
def test_vctrl_trial_holds_its_periods_and_the_wait_for_the_first_edge(rate):
    window = pfd_gain.core_search.PRESET_TRIAL - pfd_gain.core_search.PRESET_SETTLE
    assert (pfd_gain.TRIAL_PERIODS + 1) / rate < window
