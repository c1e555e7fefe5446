"""Block fit tests"""

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402

FAILS = (ValueError, TypeError, IndexError)
VCTRL = np.array([0.6, 0.9, 1.2, 1.5, 1.8])
BANDS = 3.5e9 * (2.1 / 3.5) ** (np.arange(16) / 15)


# band table

def test_band_table_keeps_a_falling_table():
    print("band table: 16 falling centres pass through")
    table, out_of_order = blocks.band_table(BANDS)
    assert np.allclose(table, BANDS)
    assert out_of_order == []


def test_band_table_names_a_swapped_pair():
    print("band table: bands 6 and 7 swapped")
    swapped = BANDS.copy()
    swapped[[6, 7]] = swapped[[7, 6]]
    table, out_of_order = blocks.band_table(swapped)
    assert np.allclose(table, swapped)
    assert out_of_order == [7]


def test_band_table_names_a_dead_switch():
    print("band table: the top bit's capacitor never switched in")
    dead = np.concatenate([BANDS[:8], BANDS[:8]])
    assert blocks.band_table(dead)[1] == [8]


def test_band_table_names_every_band_of_a_rising_table():
    print("band table: codes in the wrong order")
    assert blocks.band_table(BANDS[::-1])[1] == list(range(1, 16))


@pytest.mark.parametrize("table", [BANDS[:15], np.append(BANDS, 2e9), np.where(np.arange(16) == 3, np.nan, BANDS),
                                   -BANDS, "fast", None])
def test_band_table_rejects_garbled_input(table):
    print(f"band table: garbled {str(table)[:30]}")
    with pytest.raises(FAILS):
        blocks.band_table(table)


# tuning curve

@pytest.mark.parametrize("kv, span", [(0.34e9, 0.0556), (0.68e9, 0.0556), (0.34e9, 0.03), (0.2e9, 0.08)])
def test_tuning_fit_known_answer(kv, span):
    print(f"tuning fit: K_v {kv / 1e9} GHz/V, span {span}")
    freqs = blocks.tanh_curve(VCTRL - 1.2, 2.66e9, kv, span)
    fit = blocks.tuning_fit(VCTRL, freqs)
    assert fit["centre"] == pytest.approx(2.66e9)
    assert fit["kv"] == pytest.approx(kv, rel=1e-4)
    assert fit["span_low"] == pytest.approx(span, rel=1e-4)
    assert fit["span_high"] == pytest.approx(span, rel=1e-4)


@pytest.mark.parametrize("low, high", [(0.12, 0.07), (0.07, 0.12)])
def test_tuning_fit_of_a_band_that_saturates_sooner_on_one_side(low, high):
    print(f"tuning fit: spans {low} below and {high} above the centre")
    freqs = blocks.tanh_curve(VCTRL - 1.2, 3.13e9, 0.5e9, low, high)
    fit = blocks.tuning_fit(VCTRL, freqs)
    assert fit["kv"] == pytest.approx(0.5e9, rel=1e-4)
    assert fit["span_low"] == pytest.approx(low, rel=1e-3)
    assert fit["span_high"] == pytest.approx(high, rel=1e-3)


def test_tuning_fit_of_the_ff_band_8_points():
    print("tuning fit: band 8 at ff, 2.8585 to 3.3740 GHz, which one span misses by 0.55 %")
    freqs = np.array([2.8585e9, 2.9957e9, 3.1335e9, 3.2781e9, 3.3740e9])
    fit = blocks.tuning_fit(VCTRL, freqs)
    assert fit["residual"] < 0.005
    assert fit["span_low"] > fit["span_high"]


def test_tuning_fit_either_order():
    print("tuning fit: points given high to low and shuffled")
    freqs = blocks.tanh_curve(VCTRL - 1.2, 2.66e9, 0.34e9, 0.0556)
    forward = blocks.tuning_fit(VCTRL, freqs)
    backward = blocks.tuning_fit(VCTRL[::-1], freqs[::-1])
    shuffled = blocks.tuning_fit(VCTRL[[3, 0, 4, 2, 1]], freqs[[3, 0, 4, 2, 1]])
    for other in (backward, shuffled):
        assert other["kv"] == pytest.approx(forward["kv"], rel=1e-6)
        assert other["span_low"] == pytest.approx(forward["span_low"], rel=1e-6)
        assert other["span_high"] == pytest.approx(forward["span_high"], rel=1e-6)


def test_tuning_fit_rejects_a_falling_band():
    print("tuning fit: frequency falls with vctrl")
    freqs = blocks.tanh_curve(1.2 - VCTRL, 2.66e9, 0.34e9, 0.0556)
    with pytest.raises(ValueError, match="rise"):
        blocks.tuning_fit(VCTRL, freqs)


def test_tuning_fit_rejects_points_off_the_curve():
    print("tuning fit: a point 3 % off the curve")
    freqs = blocks.tanh_curve(VCTRL - 1.2, 2.66e9, 0.34e9, 0.0556)
    freqs[1] *= 1.03
    with pytest.raises(ValueError, match="misses"):
        blocks.tuning_fit(VCTRL, freqs)


@pytest.mark.parametrize("vctrl, freqs", [
    (VCTRL[[0, 1, 3, 4]], [2.5e9, 2.55e9, 2.7e9, 2.75e9]),
    ([1.2, 1.5, 1.8], [2.6e9, 2.7e9, 2.75e9]),
    ([0.6, 1.2, 1.2, 1.8], [2.5e9, 2.6e9, 2.6e9, 2.7e9]),
    (VCTRL, [2.5e9, 2.55e9, np.nan, 2.7e9, 2.75e9]),
    (VCTRL, [2.5e9, 2.55e9, 2.6e9, 2.7e9]),
    (VCTRL, [2.5e9, 2.55e9, 0.0, 2.7e9, 2.75e9]),
    (VCTRL, None),
])
def test_tuning_fit_rejects_garbled_input(vctrl, freqs):
    print(f"tuning fit: garbled points {vctrl} {freqs}")
    with pytest.raises(FAILS):
        blocks.tuning_fit(vctrl, freqs)


# ladder

def test_ladder_fit_known_answer_either_order():
    print("ladder fit: 0.6045 V at code 0, 9.39 mV a code")
    codes = np.array([0, 64, 127])
    taps = 0.6045 + 0.00939 * codes
    for order in (slice(None), slice(None, None, -1)):
        fit = blocks.ladder_fit(codes[order], taps[order])
        assert fit["zero"] == pytest.approx(0.6045, abs=1e-9)
        assert fit["step"] == pytest.approx(0.00939, rel=1e-9)


def test_ladder_fit_rejects_a_falling_ladder():
    print("ladder fit: taps fall with the code")
    with pytest.raises(ValueError, match="rise"):
        blocks.ladder_fit([0, 64, 127], [1.8, 1.2, 0.6])


def test_ladder_fit_rejects_a_bent_ladder():
    print("ladder fit: middle tap off by half the span")
    with pytest.raises(ValueError, match="straight"):
        blocks.ladder_fit([0, 64, 127], [0.6, 1.5, 1.8])


@pytest.mark.parametrize("codes, taps", [([0], [0.6]), ([0, 127], [0.6]), ([0, 127], [0.6, np.inf]),
                                         ([5, 5], [0.6, 0.7]), ([0, 127], "taps")])
def test_ladder_fit_rejects_garbled_input(codes, taps):
    print(f"ladder fit: garbled {codes} {taps}")
    with pytest.raises(FAILS):
        blocks.ladder_fit(codes, taps)


# pump gain and trim

PHASES = [0, 5, -5, 10, -10, 20, -20]


def test_pump_gain_known_answer_either_order():
    print("pump gain: 0.367 fC/ps into 1.634 pF")
    charges = [0.367e-15 * p - 0.02e-15 for p in PHASES]
    for order in (1, -1):
        fit = blocks.pump_gain(PHASES[::order], charges[::order], 1.634e-12)
        assert fit["volts_per_ps"] == pytest.approx(0.367e-15 / 1.634e-12, rel=1e-9)
        assert fit["charge_per_ps"] == pytest.approx(0.367e-15, rel=1e-9)


def test_pump_gain_rejects_a_pump_that_barely_answers():
    print("pump gain: equal UP and DN pulses at every phase")
    charges = [0.06e-15, 0.07e-15, -0.08e-15, -0.06e-15, -0.02e-15, -0.02e-15, -0.02e-15]
    with pytest.raises(ValueError, match="no usable gain"):
        blocks.pump_gain(PHASES, charges, 1.8e-12)


def test_pump_gain_rejects_a_reversed_pfd():
    print("pump gain: a later ring edge gives DN charge")
    with pytest.raises(ValueError, match="reversed"):
        blocks.pump_gain(PHASES, [-0.367e-15 * p for p in PHASES], 1.634e-12)


@pytest.mark.parametrize("charges, capacitance", [([1e-15] * 6, 1e-12), ([1e-15] * 7, 0.0),
                                                  ([1e-15] * 7, np.nan), ([np.nan] * 7, 1e-12)])
def test_pump_gain_rejects_garbled_input(charges, capacitance):
    print(f"pump gain: garbled charges or capacitance {capacitance}")
    with pytest.raises(FAILS):
        blocks.pump_gain(PHASES, charges, capacitance)


def test_trim_step_known_answer_and_sign():
    print("trim step: 18 nA a code against 0.3 fC/ps over 10 ns")
    assert blocks.trim_step(18e-9, 0.3e-15) == pytest.approx(-0.6)
    assert blocks.trim_step(-18e-9, 0.3e-15) == pytest.approx(0.6)
    assert blocks.trim_step(18e-9, 0.3e-15, period=20e-9) == pytest.approx(-1.2)


@pytest.mark.parametrize("lsb, charge", [(0.0, 0.3e-15), (18e-9, 0.0), (18e-9, -0.3e-15), (np.nan, 0.3e-15),
                                         (18e-9, np.inf)])
def test_trim_step_rejects_garbled_input(lsb, charge):
    print(f"trim step: garbled {lsb} {charge}")
    with pytest.raises(FAILS):
        blocks.trim_step(lsb, charge)


# parameter file

def test_params_text_holds_one_value_a_line():
    print("parameter file: every value on its own line, generated header")
    fit = dict(bands=BANDS, kv=0.377e9, span_low=0.0751, span_high=0.0642, band_points=list(zip(VCTRL, BANDS[6:11])),
               volts_per_ps=224.8e-6, capacitance=1.634e-12, ladder_zero=0.6041, ladder_step=0.009398,
               trim_lsb=18.13e-9, trim_ps=-0.494)
    corner = dict(name="ss", process="ss", vdd=2.375, temp=125)
    text = blocks.params_text(fit, corner, "make blocks CORNER=ss")
    lines = text.splitlines()
    assert "Generated by make blocks CORNER=ss" in lines[2]
    assert 'localparam string CORNER          = "ss";' in lines
    assert "localparam real   NOMINAL_TEMP_C  = 125.0;" in lines
    centres = [float(m) for m in re.findall(r"return (\d\.\d+)e9;", text)]
    assert centres == pytest.approx(BANDS / 1e9, abs=1e-4)
    values = dict(re.findall(r"localparam real\s+(\w+)\s*=\s*([-\d.e]+);", text))
    assert float(values["TUNING_SPAN_LOW"]) == pytest.approx(0.0751)
    assert float(values["TUNING_SPAN_HIGH"]) == pytest.approx(0.0642)
    assert float(values["PUMP_V_PER_PS"]) == pytest.approx(224.8e-6)
    assert float(values["LADDER_STEP_V"]) == pytest.approx(0.009398)
    assert float(values["TRIM_STEP_PS"]) == pytest.approx(-0.494)
    assert all(line.count(";") <= 1 for line in lines)
