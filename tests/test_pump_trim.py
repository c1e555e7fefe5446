"""Trim reach and held-trim measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402

NS = 1e-9
NA = 1e-9
PS = 1e-12
MV = 1e-3

# numpy's own errors on bad input count as a failure too
FAILS = (ValueError, TypeError, IndexError, ArithmeticError)


# trim reach: 30 nA a code from 5 nA at code 0, against 300 uA
CODES = [0, -32, -16, 16, 31, 0]
ICP = 300e-6


def dac(step, zero=5 * NA):
    return [zero + step * code for code in CODES]


def test_trim_ends_of_a_rising_dac():
    result = pump.trim_ends(CODES, dac(30 * NA), ICP)
    assert result["step"] == pytest.approx(30 * NA, rel=1e-9, abs=0)
    assert result["reach_low"] == pytest.approx((5 - 960) * NA * pump.PERIOD / ICP, rel=1e-9, abs=0)
    assert result["reach_high"] == pytest.approx((5 + 930) * NA * pump.PERIOD / ICP, rel=1e-9, abs=0)
    assert result["reach_low"] == pytest.approx(-31.83 * PS, abs=0.01 * PS)


def test_trim_ends_of_a_falling_dac():
    result = pump.trim_ends(CODES, dac(-15 * NA, zero=0.0), ICP)
    assert result["step"] == pytest.approx(-15 * NA, rel=1e-9, abs=0)
    assert result["reach_low"] == pytest.approx(16 * PS, rel=1e-9, abs=0)
    assert result["reach_high"] == pytest.approx(-15.5 * PS, rel=1e-9, abs=0)


def test_trim_ends_scale_with_the_period_and_pump_current():
    result = pump.trim_ends(CODES, dac(30 * NA), 2 * ICP, period=2 * pump.PERIOD)
    assert result["reach_high"] == pytest.approx((5 + 930) * NA * pump.PERIOD / ICP, rel=1e-9, abs=0)


@pytest.mark.parametrize("codes, currents, icp", [
    (CODES, dac(30 * NA)[:-1], ICP),
    ([0, -16, 16, 31], [0.0, -480 * NA, 480 * NA, 930 * NA], ICP),
    ([0, -32, -16, 16], [0.0, -960 * NA, -480 * NA, 480 * NA], ICP),
    (CODES, dac(30 * NA), 0.0),
    (CODES, dac(30 * NA), -ICP),
    (CODES, dac(30 * NA), np.nan),
    (CODES, [0.0, np.nan, 0.0, 0.0, 0.0, 0.0], ICP),
    (CODES, [], ICP),
])
def test_trim_ends_reject_garbled_input(codes, currents, icp):
    with pytest.raises(FAILS):
        pump.trim_ends(codes, currents, icp)


# held trim: vctrl on a tap that the trim pulls, one dwell a code
HELD_CODES = [-32, 0, 31]
DWELL = 400 * NS
TAP = 1.2
TAP_PULL = [-12 * MV, 0.0, 11 * MV]
GATE_DROP = [-1.5 * MV, 0.1 * MV, 1.6 * MV]
DUMMY = [-6 * MV, -0.2 * MV, 5 * MV]


def held_data(stop=len(HELD_CODES) * DWELL, vectors=7):
    """wrdata layout of the held deck: vctrl, up, dn, above_preset, the tap, the supply and vdum."""
    t = np.arange(0, stop, 0.5 * NS)
    k = np.minimum((t // DWELL).astype(int), len(HELD_CODES) - 1)
    tap = TAP + np.array(TAP_PULL)[k]
    vctrl = tap + np.array(GATE_DROP)[k]
    dummy = vctrl + np.array(DUMMY)[k]
    zeros = np.zeros_like(t)
    columns = [vctrl, zeros, zeros, zeros, tap, zeros, dummy][:vectors]
    return np.column_stack([c for vector in columns for c in (t, vector)])


def test_held_figures():
    result = pump.measure_held(held_data(), HELD_CODES, DWELL)
    assert result["offsets"] == pytest.approx(GATE_DROP, rel=0, abs=1e-9)
    assert result["dummies"] == pytest.approx(DUMMY, rel=0, abs=1e-9)
    moves = [pull + drop - GATE_DROP[1] for pull, drop in zip(TAP_PULL, GATE_DROP)]
    assert result["moves"] == pytest.approx(moves, rel=0, abs=1e-9)
    assert result["moves"][0] == pytest.approx(-13.6 * MV, rel=0, abs=1e-9)


def test_held_moves_start_from_the_dwell_at_code_0():
    result = pump.measure_held(held_data(), [0, 31, -32], DWELL)
    held = [pull + drop for pull, drop in zip(TAP_PULL, GATE_DROP)]
    assert result["moves"][0] == pytest.approx(0.0, rel=0, abs=1e-12)
    assert result["moves"][2] == pytest.approx(held[2] - held[0], rel=0, abs=1e-9)


@pytest.mark.parametrize("data, codes, dwell", [
    (held_data(), [-32, 16, 31], DWELL),
    (held_data(), [], DWELL),
    (held_data(), HELD_CODES, 0.0),
    (held_data(), HELD_CODES, np.nan),
    (held_data(vectors=6), HELD_CODES, DWELL),
    (held_data(stop=2.5 * DWELL), HELD_CODES, DWELL),
    (held_data()[:, :7], HELD_CODES, DWELL),
])
def test_held_figures_reject_garbled_input(data, codes, dwell):
    with pytest.raises(FAILS):
        pump.measure_held(data, codes, dwell)


def test_held_figures_reject_nan_sample():
    data = held_data()
    data[len(data) // 2, 1] = np.nan
    with pytest.raises(FAILS):
        pump.measure_held(data, HELD_CODES, DWELL)


# held deck

@pytest.fixture
def no_cells(monkeypatch):
    monkeypatch.setattr(pump.spice, "cells", lambda names: "")


def test_held_deck_holds_the_loop_and_steps_the_trim(no_cells):
    text, codes, dwell = pump.held_trim_bench()
    lines = text.splitlines()
    assert "vloop_hold0 loop_hold0_s 0 pwl(0 {vddl})" in lines
    assert codes == [-32, 0, 31]
    trim5 = next(line for line in lines if line.startswith("vtrim5 "))
    assert trim5 == f"vtrim5 trim5_s 0 pwl(0 {{vddl}} {dwell:.6g} {{vddl}} {dwell + 0.1e-9:.6g} 0 " \
                    f"{2 * dwell:.6g} 0 {2 * dwell + 0.1e-9:.6g} 0)"
    assert any(line.startswith("wrdata ") and line.endswith("v(xpump.vdum)") for line in lines)
