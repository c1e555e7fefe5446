"""Correction fit tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

N = 30
F_OUT = 3e9
T_REF = 10e-9
PS = 1e-12
SLOPE = -3e-9
PUMP = 40e-6
STATIC = 1 * PS
STEP = -20 * PS
STEP_CYCLE = 2


def mdll(k, start, mismatch=0.0, tau=2.9e-9, cycles=12, noise=0.0, late=0.0):
    """PFD errors, vctrl samples and the ring's own errors of a first-order MDLL whose ring lags vctrl.

    A share `late` of each comparison's charge reaches vctrl one cycle later, as a pump output that
    settles slowly gives it.
    """
    pump = np.sign(k) * PUMP
    capacitance = -SLOPE * PUMP / abs(k)

    # share of a vctrl move that the ring has reached, averaged over each later cycle
    decay = np.exp(-T_REF / tau)
    reached = 1 - tau / T_REF * (1 - decay) * decay ** np.arange(cycles)

    ring = np.empty(cycles)
    errors = np.empty(cycles)
    vctrl = np.full(cycles + 1, 0.6)
    for cycle in range(cycles):
        moves = np.diff(vctrl[: cycle + 1])
        ring[cycle] = STATIC + mismatch + start + SLOPE * np.sum(moves * reached[cycle - 1::-1][: cycle])
        errors[cycle] = ring[cycle] - mismatch + (STEP if cycle == STEP_CYCLE else 0.0)
        charge = pump * (errors[cycle] - STATIC) / capacitance
        earlier = pump * (errors[cycle - 1] - STATIC) / capacitance if cycle else 0.0
        vctrl[cycle + 1] = vctrl[cycle] + (1 - late) * charge + late * earlier
    vctrl += noise * np.random.default_rng(7).standard_normal(vctrl.size)
    return errors, vctrl, ring


# synthetic loop

@pytest.mark.parametrize("mismatch", [0.0, 3 * PS])
@pytest.mark.parametrize("start", [15 * PS, -15 * PS])
@pytest.mark.parametrize("k", [0.15, 0.25, 0.45])
def test_fit_recovers_the_loop(k, start, mismatch):
    errors, vctrl, _ = mdll(k, start, mismatch)
    fit = measure.correction_fit(errors, vctrl, SLOPE)
    settled = measure.settled_period_error(fit["zero_charge_error"], mismatch)
    print(f"K {k}: fit {fit['loop_gain']:.4f}, settled {settled / PS:.3f} ps")
    assert fit["loop_gain"] == pytest.approx(k, rel=0.05)

    # the ring's own error after a long run is the settled one
    *_, ring = mdll(k, start, mismatch, cycles=200)
    assert settled == pytest.approx(ring[-1], abs=0.3 * PS)


def test_first_cycle_shows_only_part_of_the_correction():
    errors, *_ = mdll(0.25, 15 * PS)
    seen = (errors[0] - errors[1]) / (0.25 * (errors[0] - STATIC))
    assert seen == pytest.approx(0.72, abs=0.005)


def test_fit_survives_vctrl_noise():
    errors, vctrl, ring = mdll(0.25, 15 * PS, 3 * PS, noise=10e-6)
    fit = measure.correction_fit(errors, vctrl, SLOPE)
    assert fit["loop_gain"] == pytest.approx(0.25, rel=0.05)
    assert measure.settled_period_error(fit["zero_charge_error"], 3 * PS) == pytest.approx(STATIC + 3 * PS,
                                                                                           abs=0.3 * PS)
    assert 0 < fit["residual_rms"] < 30e-6


def test_wrong_sign_loop_raises():
    errors, vctrl, _ = mdll(-0.25, 15 * PS)
    with pytest.raises(ValueError):
        measure.correction_fit(errors, vctrl, SLOPE)


@pytest.mark.parametrize("swap", ["both", "equal lengths"])
def test_swapped_arguments_do_not_pass(swap):
    errors, vctrl, _ = mdll(0.25, 15 * PS)
    if swap == "both":
        args = (vctrl, errors, SLOPE)
    else:
        args = (vctrl[:-1], np.append(errors, errors[-1]), SLOPE)
    try:
        fit = measure.correction_fit(*args)
    except ValueError:
        return
    assert fit["loop_gain"] != pytest.approx(0.25, rel=0.05)


def test_slope_off_by_two_gives_k_off_by_two():
    errors, vctrl, _ = mdll(0.25, 15 * PS)
    fit = measure.correction_fit(errors, vctrl, 2 * SLOPE)
    assert fit["loop_gain"] == pytest.approx(0.5, rel=0.01)


# known answers

def test_correction_fit_known_answer():
    errors = np.array([10, 5, 0, -5]) * PS
    moves = 1e8 * (errors - STATIC)
    vctrl = 0.5 + np.concatenate([[0.0], np.cumsum(moves)])
    fit = measure.correction_fit(errors, vctrl, SLOPE)
    assert fit["volts_per_second"] == pytest.approx(1e8, rel=1e-9)
    assert fit["loop_gain"] == pytest.approx(0.3, rel=1e-9)
    assert fit["zero_charge_error"] == pytest.approx(STATIC, abs=1e-18)
    assert fit["residual_rms"] == pytest.approx(0, abs=1e-12)


def test_settled_period_error_known_answer():
    assert measure.settled_period_error(1 * PS, 3 * PS) == pytest.approx(4 * PS, abs=1e-18)
    assert measure.settled_period_error(1 * PS, [2 * PS, 4 * PS]) == pytest.approx(4 * PS, abs=1e-18)


def test_spur_of_four_ps():
    assert measure.spur_from_period_error(4 * PS, N, F_OUT) == pytest.approx(-38.4, abs=0.5)


def test_spur_doubles_with_the_period_error():
    four = measure.spur_from_period_error(4 * PS, N, F_OUT)
    eight = measure.spur_from_period_error(8 * PS, N, F_OUT)
    assert eight - four == pytest.approx(20 * np.log10(2), abs=0.1)


# garbled input

def good_run():
    errors, vctrl, _ = mdll(0.25, 15 * PS)
    return errors, vctrl


@pytest.mark.parametrize("garble", ["nan error", "infinite vctrl", "equal lengths", "vctrl too long", "short",
                                    "flat errors", "zero slope", "nan slope", "two-dimensional"])
def test_correction_fit_rejects_garbled_input(garble):
    errors, vctrl = good_run()
    slope = SLOPE
    if garble == "nan error":
        errors[4] = np.nan
    elif garble == "infinite vctrl":
        vctrl[3] = np.inf
    elif garble == "equal lengths":
        vctrl = vctrl[:-1]
    elif garble == "vctrl too long":
        vctrl = np.append(vctrl, vctrl[-1])
    elif garble == "short":
        errors, vctrl = errors[:3], vctrl[:4]
    elif garble == "flat errors":
        errors = STATIC + 0.01 * PS * np.arange(errors.size)
    elif garble == "zero slope":
        slope = 0.0
    elif garble == "nan slope":
        slope = np.nan
    else:
        errors = np.vstack([errors, errors])
    with pytest.raises(ValueError):
        measure.correction_fit(errors, vctrl, slope)


@pytest.mark.parametrize("args", [(np.nan, 0.0), (1 * PS, np.nan), (1 * PS, []), (1 * PS, [1 * PS, np.inf])])
def test_settled_period_error_rejects_garbled_input(args):
    with pytest.raises(ValueError):
        measure.settled_period_error(*args)


@pytest.mark.parametrize("args", [(0.0, N, F_OUT), (np.nan, N, F_OUT), (1e-9, N, F_OUT), (N, 4 * PS, F_OUT),
                                  (4 * PS, 1, F_OUT), (4 * PS, 30.5, F_OUT), (4 * PS, N, 0.0), (4 * PS, N, -F_OUT)])
def test_spur_rejects_garbled_input(args):
    with pytest.raises(ValueError):
        measure.spur_from_period_error(*args)


# charge that reaches vctrl a cycle late

@pytest.mark.parametrize("start", [15 * PS, -15 * PS])
@pytest.mark.parametrize("k", [0.15, 0.25, 0.45])
def test_lagged_fit_recovers_the_loop(k, start):
    errors, vctrl, _ = mdll(k, start, 3 * PS, late=0.25)
    fit = measure.correction_fit(errors, vctrl, SLOPE, lagged=True)
    settled = measure.settled_period_error(fit["zero_charge_error"], 3 * PS)
    print(f"K {k} with a quarter of the charge late: fit {fit['loop_gain']:.4f}, immediate share "
          f"{fit['immediate_share']:.3f}, settled {settled / PS:.3f} ps")
    assert fit["loop_gain"] == pytest.approx(k, rel=0.05)
    assert fit["immediate_share"] == pytest.approx(0.75, abs=0.02)
    *_, ring = mdll(k, start, 3 * PS, cycles=200, late=0.25)
    assert settled == pytest.approx(ring[-1], abs=0.3 * PS)


def test_plain_fit_misreads_late_charge():
    errors, vctrl, _ = mdll(0.25, 15 * PS, late=0.25)
    plain = measure.correction_fit(errors, vctrl, SLOPE)
    print(f"plain fit of a loop with late charge: K {plain['loop_gain']:.3f} for 0.25")
    assert plain["loop_gain"] != pytest.approx(0.25, rel=0.05)


def test_lagged_fit_known_answer():
    errors = np.array([10.0, -20.0, 5.0, -3.0, 1.0, 0.0, 2.0]) * PS
    moves = 2e9 * errors[1:] + 1e9 * errors[:-1] + 3e-3
    vctrl = np.concatenate([[1.0, 1.0], 1.0 + np.cumsum(moves)])
    fit = measure.correction_fit(errors, vctrl, -1e-10, lagged=True)
    assert fit["volts_per_second"] == pytest.approx(3e9)
    assert fit["immediate_share"] == pytest.approx(2 / 3)
    assert fit["zero_charge_error"] == pytest.approx(-1 * PS)
    assert fit["loop_gain"] == pytest.approx(0.3)
    with pytest.raises(ValueError, match="needs 5"):
        measure.correction_fit(errors[:4], vctrl[:5], -1e-10, lagged=True)
