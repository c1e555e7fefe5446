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
BANDS = 3.5e9 * (2.1 / 3.5) ** (np.arange(32) / 31)
SHARES = np.array([0.94, 0.962, 1.0, 1.035, 1.058])


# band table

def test_band_table_keeps_a_falling_table():
    print("band table: 32 falling centres pass through")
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
    dead = np.concatenate([BANDS[:16], BANDS[:16]])
    assert blocks.band_table(dead)[1] == [16]


def test_band_table_names_every_band_of_a_rising_table():
    print("band table: codes in the wrong order")
    assert blocks.band_table(BANDS[::-1])[1] == list(range(1, 32))


@pytest.mark.parametrize("table", [BANDS[:31], np.append(BANDS, 2e9), np.where(np.arange(32) == 3, np.nan, BANDS),
                                   -BANDS, "fast", None])
def test_band_table_rejects_garbled_input(table):
    print(f"band table: garbled {str(table)[:30]}")
    with pytest.raises(FAILS):
        blocks.band_table(table)


def test_band_bits_of_a_five_bit_deck_pass():
    print("band bits: five bits carry codes 0 to 31")
    blocks.check_band_bits(lambda band: [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)])


def test_band_bits_of_a_four_bit_deck_fail():
    print("band bits: a four-bit deck would run band 16 as band 0")
    with pytest.raises(blocks.BlockError, match="band 16"):
        blocks.check_band_bits(lambda band: [(band >> bit) & 1 for bit in (3, 2, 1, 0)])


# tuning curve

def test_tuning_table_known_answer():
    print("tuning table: band at 2.66 GHz, shares 0.94 to 1.058")
    fit = blocks.tuning_table(VCTRL, 2.66e9 * SHARES)
    assert fit["centre"] == pytest.approx(2.66e9)
    assert fit["vctrl"] == pytest.approx(VCTRL)
    assert fit["shares"] == pytest.approx(SHARES, abs=1e-12)


def test_tuning_table_either_order():
    print("tuning table: points given high to low and shuffled")
    for order in ([4, 3, 2, 1, 0], [3, 0, 4, 2, 1]):
        fit = blocks.tuning_table(VCTRL[order], 2.66e9 * SHARES[order])
        assert fit["vctrl"] == pytest.approx(VCTRL)
        assert fit["shares"] == pytest.approx(SHARES, abs=1e-12)


def test_tuning_table_slope_known_answer():
    print("tuning table: fractional slopes 0.1754 and 0.3030 per V, 26.7 % from their mean")
    fit = blocks.tuning_table([0.6, 1.2, 1.8], [2.7e9, 3.0e9, 3.6e9])
    assert fit["slopes"] == pytest.approx([0.1 / 0.6 / 0.95, 0.2 / 0.6 / 1.1], rel=1e-9)
    assert fit["slope_spread"] == pytest.approx(0.26667, abs=1e-4)
    assert fit["shares"] == pytest.approx([0.9, 1.0, 1.2])


def test_tuning_table_rejects_a_falling_band():
    print("tuning table: frequency falls with vctrl")
    with pytest.raises(ValueError, match="rise"):
        blocks.tuning_table(VCTRL, 2.66e9 * SHARES[::-1])


def test_tuning_table_rejects_a_fold():
    print("tuning table: one point below the point before it")
    shares = SHARES.copy()
    shares[3] = 0.99
    with pytest.raises(ValueError, match="rise"):
        blocks.tuning_table(VCTRL, 2.66e9 * shares)


def test_tuning_table_rejects_points_short_of_the_range():
    print("tuning table: no point above 1.5 V")
    with pytest.raises(ValueError, match="cover"):
        blocks.tuning_table(VCTRL[:4], 2.66e9 * SHARES[:4])


@pytest.mark.parametrize("vctrl, freqs", [
    (VCTRL[[0, 1, 3, 4]], [2.5e9, 2.55e9, 2.7e9, 2.75e9]),
    ([1.2, 1.5, 1.8], [2.6e9, 2.7e9, 2.75e9]),
    ([0.6, 1.2, 1.2, 1.8], [2.5e9, 2.6e9, 2.6e9, 2.7e9]),
    (VCTRL, [2.5e9, 2.55e9, np.nan, 2.7e9, 2.75e9]),
    (VCTRL, [2.5e9, 2.55e9, 2.6e9, 2.7e9]),
    (VCTRL, [2.5e9, 2.55e9, 0.0, 2.7e9, 2.75e9]),
    (VCTRL, [-2.5e9, -2.55e9, -2.6e9, -2.7e9, -2.75e9]),
    (VCTRL, None),
    ("vctrl", [2.5e9, 2.55e9, 2.6e9, 2.7e9, 2.75e9]),
])
def test_tuning_table_rejects_garbled_input(vctrl, freqs):
    print(f"tuning table: garbled points {vctrl} {freqs}")
    with pytest.raises(FAILS):
        blocks.tuning_table(vctrl, freqs)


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
    fit = dict(bands=BANDS, tuning_vctrl=VCTRL, tuning_shares=SHARES, slope_spread=0.21,
               band_points=list(zip(VCTRL, 2.66e9 * SHARES)),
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
    assert "localparam int    TUNING_POINTS   = 5;" in lines
    tuning = text[text.index("function automatic real tuning_v"):text.index("// Ring drift")]
    numbers = [float(m) for m in re.findall(r"return ([-\d.]+);", tuning)]
    assert numbers == pytest.approx(list(VCTRL) + list(SHARES), abs=1e-6)
    assert "        default: return 2.1000e9;" in lines
    assert float(values["PUMP_V_PER_PS"]) == pytest.approx(224.8e-6)
    assert float(values["LADDER_STEP_V"]) == pytest.approx(0.009398)
    assert float(values["TRIM_STEP_PS"]) == pytest.approx(-0.494)
    assert all(line.count(";") <= 1 for line in lines)
