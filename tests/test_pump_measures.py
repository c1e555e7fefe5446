"""Pump bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402

PS = 1e-12
NS = 1e-9
CAP = 2e-12

# numpy's own errors on bad input count as a failure too
FAILS = (ValueError, TypeError, IndexError, ArithmeticError)



def piecewise(t, points):
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def pulse_train(t, rises, widths, ramp=20 * PS, high=1.2):
    """Piecewise-linear CMOS pulses with the given rises and widths."""
    points = [(t[0], 0.0)]
    for rise, width in zip(rises, widths):
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, high),
                   (rise + width - ramp / 2, high), (rise + width + ramp / 2, 0.0)]
    return piecewise(t, points)


def wrdata(t, *vectors):
    """wrdata layout: time and value for each vector."""
    return np.column_stack([column for vector in vectors for column in (t, vector)])


START = 1.2
CAL_AT = 10 * NS
# the test charge includes the source's two edges, as the bench's own pulse does
CAL_STEP = (CAL_AT, pump.CAL_CHARGE / CAP, pump.CAL_WIDTH + 2 * pump.EDGE)


def charge_steps(t, steps):
    """vctrl from START with a linear ramp of each (time, volts, duration) step."""
    points = [(t[0], START)]
    level = START
    for when, volts, duration in steps:
        points += [(when, level), (when + duration, level + volts)]
        level += volts
    return piecewise(t, points)


# current bench: long pulses at 40 uA up and 38 uA down, short ones of 15 fC up and 13 fC down
PULSES = pump.CURRENT_PULSES
CURRENT_STOP = max(PULSES.values()) + 30 * NS
PUMP_DELAY = 0.6 * NS
UP, DN = 40e-6, 38e-6
CHARGES = dict(up=UP * pump.LONG, dn=DN * pump.LONG, up_short=15e-15, dn_short=13e-15)
LENGTHS = dict(up=pump.LONG, dn=pump.LONG, up_short=pump.SHORT, dn_short=pump.SHORT)


def current_data(stop=CURRENT_STOP, delay=PUMP_DELAY, names=tuple(PULSES)):
    t = np.arange(0, stop, 10 * PS)
    steps = [CAL_STEP]
    for name, when in sorted(PULSES.items(), key=lambda item: item[1]):
        if name not in names:
            continue
        sign = -1 if name.startswith("dn") else 1
        steps.append((when + delay, sign * CHARGES[name] / CAP, LENGTHS[name]))
    vctrl = charge_steps(t, steps)
    zeros = np.zeros_like(t)
    return wrdata(t, vctrl, zeros, zeros, zeros, zeros, zeros)


# pfd bench: three cycles with known charge, pulse widths and phase flag
PFD_CYCLES = [50 * NS + k * pump.PERIOD for k in range(3)]
PFD_STEPS_V = [10e-3, -6e-3, 0.0]
UP_WIDTHS = [150 * PS, 60 * PS, 40 * PS]
DN_WIDTHS = [60 * PS, 150 * PS, 40 * PS]
REF_FIRST = [True, False, True]


def pfd_data(up_widths=UP_WIDTHS):
    t = np.arange(0, PFD_CYCLES[-1] + pump.PERIOD, 5 * PS)
    steps = [CAL_STEP] + [(c + 0.2 * NS, v, 0.2 * NS) for c, v in zip(PFD_CYCLES, PFD_STEPS_V)]
    vctrl = charge_steps(t, steps)
    up = pulse_train(t, PFD_CYCLES, up_widths)
    dn = pulse_train(t, PFD_CYCLES, DN_WIDTHS)
    first_rises = [c + 0.3 * NS for c, flag in zip(PFD_CYCLES, REF_FIRST) if flag]
    first = pulse_train(t, first_rises, [5 * NS] * len(first_rises))
    zeros = np.zeros_like(t)
    return wrdata(t, vctrl, up, dn, zeros, zeros, zeros, zeros, zeros, zeros, first)


# trim bench: one code a dwell, as the bench steps them
TRIM_CODES = [0, -32, -16, 16, 31, 0]
TRIM_START = 20 * NS
TRIM_SCHEDULE = [(0, 0)] + [(TRIM_START + k * pump.TRIM_DWELL, pump.twos_complement(c))
                            for k, c in enumerate(TRIM_CODES)]
TRIM_STOP = TRIM_START + len(TRIM_CODES) * pump.TRIM_DWELL


def trim_data(currents):
    t = np.arange(0, TRIM_STOP, 0.1 * NS)
    points = [(0.0, START)]
    level = START
    for (when, _code), current in zip(TRIM_SCHEDULE[1:], currents):
        points.append((when, level))
        level += current * pump.TRIM_DWELL / CAP
    points.append((t[-1] + 0.1 * NS, level))
    zeros = np.zeros_like(t)
    return wrdata(t, piecewise(t, points), zeros, zeros, zeros, zeros, zeros)


# ladder bench: taps at three codes, then vctrl swept through the tap at 64
DWELL = 400 * NS
SWEEP = 4 * DWELL + 20 * NS
RAMP = 200 * NS
STOP = SWEEP + 5 * RAMP + 50 * NS
TAPS = [0.4, 1.0, 1.6, 1.0]
SETTLE = [1e-3, -2e-3, 0.5e-3]
TRIP_UP = 3e-3
TRIP_DOWN = -2e-3


def ladder_data(trip_up=TRIP_UP, trip_down=TRIP_DOWN, rises=True):
    t = np.arange(0, STOP, 0.1 * NS)
    tap = piecewise(t, [(0, TAPS[0])] + [p for k in range(1, 4) for p in
                                         ((k * DWELL, TAPS[k - 1]), (k * DWELL + 1 * NS, TAPS[k]))])
    offset = piecewise(t, [(0, SETTLE[0])] + [p for k in range(1, 3) for p in
                                              ((k * DWELL, SETTLE[k - 1]), (k * DWELL + 1 * NS, SETTLE[k]))]
                       + [(3 * DWELL, SETTLE[2]), (3 * DWELL + 1 * NS, 0.0)])
    sweep = piecewise(t, [(0, 0.0), (SWEEP, 0.0), (SWEEP + RAMP, -0.2), (SWEEP + 3 * RAMP, 0.2),
                          (SWEEP + 5 * RAMP, -0.2), (STOP, -0.2)])
    vctrl = tap + offset + sweep

    # comparator trips where vctrl less tap meets each threshold
    up_at = SWEEP + RAMP + (0.2 + trip_up) / 0.4 * 2 * RAMP
    down_at = SWEEP + 3 * RAMP + (0.2 - trip_down) / 0.4 * 2 * RAMP
    if rises:
        above = pulse_train(t, [up_at], [down_at - up_at], ramp=1 * NS)
    else:
        above = np.zeros_like(t)
    zeros = np.zeros_like(t)
    return wrdata(t, vctrl, zeros, zeros, above, tap, zeros)


# crossings

def test_crossings_in_each_direction():
    t = np.arange(0, 5 * NS, 1 * PS)
    rises = 0.5 * NS + 0.4 * NS * np.arange(10)
    v = pulse_train(t, rises, [0.1 * NS] * 10)
    assert np.allclose(pump.crossings(t, v, 0.6), rises, rtol=0, atol=1e-3 * PS)
    assert np.allclose(pump.crossings(t, v, 0.6, -1), rises + 0.1 * NS, rtol=0, atol=1e-3 * PS)


def test_crossings_interpolate_at_the_level():
    t = np.array([0.0, 1 * NS, 2 * NS, 3 * NS])
    v = np.array([0.2, 1.0, 0.9, 0.1])
    assert pump.crossings(t, v, 0.6) == pytest.approx([0.5 * NS], abs=1e-18)
    assert pump.crossings(t, v, 0.6, -1) == pytest.approx([2.375 * NS], abs=1e-18)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 1.2, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.2]),
    ([0.0, 1.0], [0.0, 1.2, 0.0, 1.2]),
    ([0.0, 2.0, 1.0], [0.0, 1.2, 0.0]),
])
def test_crossings_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        pump.crossings(t, v, 0.6)


# values and steps

def test_step_has_its_sign():
    t = [0.0, 1 * NS, 2 * NS]
    v = [1.2, 1.25, 1.21]
    assert pump.step(t, v, 0.0, 1 * NS) == pytest.approx(0.05)
    assert pump.step(t, v, 1 * NS, 2 * NS) == pytest.approx(-0.04)
    assert pump.value_at(t, v, 0.5 * NS) == pytest.approx(1.225)


@pytest.mark.parametrize("t, v, when", [
    ([], [], 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.2], 1.5),
    ([0.0, 1.0, 2.0], [1.2, 1.2, 1.3], 5.0),
    ([0.0, 1.0, 2.0], [1.2, np.nan, 1.3], 1.5),
])
def test_value_at_rejects_garbled_input(t, v, when):
    with pytest.raises(FAILS):
        pump.value_at(t, v, when)


# slope

def test_slope_inside_the_window():
    t = np.linspace(0, 10 * NS, 1001)
    v = np.where(t < 5 * NS, 1.2 + 2e6 * t, 1.21 - 3e6 * (t - 5 * NS))
    assert pump.slope(t, v, 1 * NS, 4 * NS) == pytest.approx(2e6, rel=1e-9, abs=0)
    assert pump.slope(t, v, 6 * NS, 9 * NS) == pytest.approx(-3e6, rel=1e-9, abs=0)


@pytest.mark.parametrize("t, v, start, stop", [
    (np.arange(10.0), np.arange(10.0), 20.0, 30.0),
    (np.arange(10.0), np.arange(10.0), 3.0, 4.0),
    (np.arange(10.0), np.arange(9.0), 0.0, 9.0),
    (np.arange(10.0), np.r_[np.arange(5.0), np.nan, np.arange(6.0, 10.0)], 0.0, 9.0),
])
def test_slope_rejects_garbled_windows(t, v, start, stop):
    with pytest.raises(FAILS):
        pump.slope(t, v, start, stop)


# pulse widths

def test_pulse_widths_of_pulses_rising_in_the_span():
    t = np.arange(0, 5 * NS, 1 * PS)
    v = pulse_train(t, [1 * NS, 2 * NS, 3 * NS], [80 * PS, 150 * PS, 60 * PS])
    assert np.allclose(pump.pulse_widths(t, v, 0.6, 1.5 * NS, 3.5 * NS), [150 * PS, 60 * PS], rtol=0, atol=1e-3 * PS)


def test_pulse_without_a_fall_is_dropped():
    t = np.arange(0, 3 * NS, 1 * PS)
    v = pulse_train(t, [1 * NS, 2.5 * NS], [80 * PS, 1 * NS])
    assert np.allclose(pump.pulse_widths(t, v, 0.6, 0, 3 * NS), [80 * PS], rtol=0, atol=1e-3 * PS)


def test_no_pulse_has_no_widths():
    t = np.arange(0, 3 * NS, 1 * PS)
    assert pump.pulse_widths(t, np.zeros(t.size), 0.6, 0, 3 * NS) == []


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 1.2, 0.0]),
])
def test_pulse_widths_reject_garbled_waveforms(t, v):
    with pytest.raises(FAILS):
        pump.pulse_widths(t, v, 0.6, 0.0, 5.0)


# line fit

def test_line_fit_of_a_falling_line():
    gain, offset, residual = pump.line_fit([0, 5, -5, 10], [1.0, -1.5, 3.5, -4.0])
    assert gain == pytest.approx(-0.5)
    assert offset == pytest.approx(1.0)
    assert residual == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("index, bump", [(3, 0.4), (1, -0.4)])
def test_line_fit_residual_is_the_largest(index, bump):
    x = np.array([0.0, 5.0, -5.0, 10.0, -10.0])
    y = 2.0 * x + 1.0
    y[index] += bump
    # the fit takes up the point's own leverage share
    leverage = 1 / x.size + (x[index] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2)
    assert pump.line_fit(x, y)[2] == pytest.approx(0.4 * (1 - leverage))


@pytest.mark.parametrize("x, y", [
    ([], []),
    ([0.0, 5.0, 10.0], [1.0, 2.0]),
    pytest.param([5.0], [1.0], marks=pytest.mark.filterwarnings("ignore::numpy.exceptions.RankWarning")),
    ([0.0, 5.0, 10.0], [1.0, np.nan, 2.0]),
])
def test_line_fit_rejects_garbled_points(x, y):
    with pytest.raises(FAILS):
        pump.line_fit(x, y)


# trim codes

@pytest.mark.parametrize("code, bits", [(0, 0), (-32, 32), (-16, 48), (-1, 63), (16, 16), (31, 31)])
def test_twos_complement(code, bits):
    assert pump.twos_complement(code) == bits


# pump current figures

def test_current_figures():
    result = pump.measure_current(current_data())
    assert result["capacitance"] == pytest.approx(CAP, rel=1e-6, abs=0)
    assert result["up"] == pytest.approx(UP, rel=1e-6, abs=0)
    assert result["dn"] == pytest.approx(DN, rel=1e-6, abs=0)
    for name, charge in CHARGES.items():
        assert result[f"charge_{name}"] == pytest.approx(charge, rel=1e-6, abs=0), name

    # vctrl halfway up each long ramp
    before_up = START + pump.CAL_CHARGE / CAP
    before_dn = before_up + CHARGES["up"] / CAP
    assert result["vctrl_up"] == pytest.approx(before_up + CHARGES["up"] / CAP / 2, rel=0, abs=1e-6)
    assert result["vctrl_dn"] == pytest.approx(before_dn - CHARGES["dn"] / CAP / 2, rel=0, abs=1e-6)


def test_current_figures_of_a_slow_pump():
    result = pump.measure_current(current_data(delay=1.2 * NS))
    assert result["up"] == pytest.approx(UP, rel=1e-6, abs=0)
    assert result["dn"] == pytest.approx(DN, rel=1e-6, abs=0)


def test_current_figures_reject_a_missing_dn_pulse():
    with pytest.raises(FAILS):
        pump.measure_current(current_data(names=("up", "up_short", "dn_short")))


def test_flat_top_of_a_rising_and_a_falling_ramp():
    t = np.arange(0, 5 * NS, 10 * PS)
    rising = piecewise(t, [(0, 1.0), (1 * NS, 1.0), (2 * NS, 1.5), (5 * NS, 1.5)])
    assert pump.flat_top(t, rising, 0, 4 * NS) == pytest.approx((1.2 * NS, 1.8 * NS), rel=0, abs=1 * PS)
    falling = 2.5 - rising
    assert pump.flat_top(t, falling, 0.5 * NS, 4 * NS) == pytest.approx((1.2 * NS, 1.8 * NS), rel=0, abs=1 * PS)


def test_flat_top_rejects_a_still_waveform():
    t = np.arange(0, 5 * NS, 10 * PS)
    with pytest.raises(FAILS):
        pump.flat_top(t, np.full_like(t, 1.2), 0, 4 * NS)


def test_current_figures_without_calibration_step():
    data = current_data()
    data[:, 1] = 1.2
    with pytest.raises(FAILS):
        pump.measure_current(data)


def test_current_figures_reject_a_short_run():
    with pytest.raises(FAILS):
        pump.measure_current(current_data(stop=max(PULSES.values()) + 10 * NS))


def test_current_figures_reject_nan_sample():
    data = current_data()
    data[np.abs(data[:, 0] - 40.6 * NS) < 20 * PS, 1] = np.nan
    with pytest.raises(FAILS):
        pump.measure_current(data)


# pfd figures

def test_pfd_figures_per_cycle():
    result = pump.measure_pfd(pfd_data(), PFD_CYCLES)
    assert result["capacitance"] == pytest.approx(CAP, rel=1e-6, abs=0)
    assert np.allclose(result["charges"], [CAP * v for v in PFD_STEPS_V], rtol=0, atol=1e-6 * 1e-15)
    for found, width in zip(result["widths_up"], UP_WIDTHS):
        assert found == pytest.approx([width], abs=1e-3 * PS)
    for found, width in zip(result["widths_dn"], DN_WIDTHS):
        assert found == pytest.approx([width], abs=1e-3 * PS)
    assert result["firsts"] == REF_FIRST


def test_pfd_figures_reject_nan_sample():
    data = pfd_data()
    data[np.abs(data[:, 0] - PFD_CYCLES[0]) < 3 * PS, 3] = np.nan
    with pytest.raises(FAILS):
        pump.measure_pfd(data, PFD_CYCLES)


def settled_schedule(gain, zero, share):
    """Per-cycle charges of the PFD deck's compared phases: each phase's charge beyond the zero-phase
    charge is split, 1 - sum(share) in its own cycle and share over its settle cycles."""
    own = 1 - sum(share)
    charges = []
    for phase in pump.pfd_schedule()[::1 + pump.SETTLE_CYCLES]:
        extra = gain * phase
        charges += [zero + own * extra] + [zero + part * extra for part in share]
    return charges


def test_phase_charges_collect_what_the_settle_cycles_carry():
    gain, zero = 0.21e-15, -2.5e-15
    charges = settled_schedule(gain, zero, [0.04, 0.02])
    whole = pump.phase_charges(charges)
    assert whole == pytest.approx([zero + gain * p for p in pump.PHASES_PS], rel=0, abs=1e-21)
    fitted, offset, _residual = pump.line_fit(pump.PHASES_PS, whole)
    assert fitted == pytest.approx(gain, rel=1e-9)
    assert offset == pytest.approx(zero, rel=1e-9)
    # the own cycles alone read 6 % low
    own = charges[::1 + pump.SETTLE_CYCLES][:len(pump.PHASES_PS)]
    assert pump.line_fit(pump.PHASES_PS, own)[0] == pytest.approx(0.94 * gain, rel=1e-9)


def test_phase_charges_keep_a_reversed_gain_reversed():
    charges = settled_schedule(-0.3e-15, 1e-15, [0.05, 0.01])
    gain, _offset, _residual = pump.line_fit(pump.PHASES_PS, pump.phase_charges(charges))
    assert gain == pytest.approx(-0.3e-15, rel=1e-9)


def test_phase_charges_reject_a_short_run():
    charges = settled_schedule(0.2e-15, 0.0, [0.04, 0.02])
    with pytest.raises(FAILS):
        pump.phase_charges(charges[:pump.compared(len(pump.PHASES_PS)) - 1])


def test_phase_charges_reject_nan():
    charges = settled_schedule(0.2e-15, 0.0, [0.04, 0.02])
    charges[4] = float("nan")
    with pytest.raises(FAILS):
        pump.phase_charges(charges)


def test_pfd_schedule_needs_zero_phase_first(monkeypatch):
    monkeypatch.setattr(pump, "PHASES_PS", [5, 0, -5])
    with pytest.raises(ValueError, match="zero phase"):
        pump.pfd_schedule()


def test_pfd_deck_places_each_phase_before_its_settle_cycles(no_cells):
    text, cycles = pump.pfd_bench()
    phases = pump.pfd_schedule()
    assert len(cycles) == len(phases) + 2
    for k, phase in enumerate(pump.PHASES_PS + pump.FIRST_PS):
        assert phases[pump.compared(k)] == phase
        assert phases[pump.compared(k) + 1:pump.compared(k + 1)] == [0] * pump.SETTLE_CYCLES


# trim figures

def test_trim_figures_of_a_straight_dac():
    currents = [5e-9 + 2e-9 * code for code in TRIM_CODES]
    result = pump.measure_trim(trim_data(currents), TRIM_CODES, TRIM_SCHEDULE, CAP)
    assert np.allclose(result["currents"], currents, rtol=0, atol=1e-15)
    assert result["lsb"] == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert result["zero"] == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert result["residual"] == pytest.approx(0.0, rel=0, abs=1e-15)


def test_trim_figures_of_a_falling_dac():
    currents = [-1e-9 - 3e-9 * code for code in TRIM_CODES]
    result = pump.measure_trim(trim_data(currents), TRIM_CODES, TRIM_SCHEDULE, CAP)
    assert np.allclose(result["currents"], currents, rtol=0, atol=1e-15)
    assert result["lsb"] == pytest.approx(-3e-9, rel=1e-6, abs=0)
    assert result["zero"] == pytest.approx(-1e-9, rel=1e-6, abs=0)


def test_trim_figures_reject_a_short_run():
    currents = [5e-9 + 2e-9 * code for code in TRIM_CODES]
    data = trim_data(currents)
    with pytest.raises(FAILS):
        pump.measure_trim(data[data[:, 0] < TRIM_STOP - 5 * NS], TRIM_CODES, TRIM_SCHEDULE, CAP)


def test_trim_figures_reject_nan_sample():
    data = trim_data([5e-9 + 2e-9 * code for code in TRIM_CODES])
    data[100 + 400, 1] = np.nan
    with pytest.raises(FAILS):
        pump.measure_trim(data, TRIM_CODES, TRIM_SCHEDULE, CAP)


# ladder figures

def test_ladder_figures():
    result = pump.measure_ladder(ladder_data(), [0, 64, 127, 64], DWELL, SWEEP, STOP)
    assert result["taps"] == pytest.approx(TAPS[:3], abs=1e-9)
    assert result["settle"] == pytest.approx(SETTLE, abs=1e-9)
    assert result["trip_up"] == pytest.approx(TRIP_UP, abs=1e-6)
    assert result["trip_down"] == pytest.approx(TRIP_DOWN, abs=1e-6)
    assert result["correct"] is True


def test_ladder_trip_signs_swapped():
    result = pump.measure_ladder(ladder_data(trip_up=-1e-3, trip_down=4e-3), [0, 64, 127, 64], DWELL, SWEEP, STOP)
    assert result["trip_up"] == pytest.approx(-1e-3, abs=1e-6)
    assert result["trip_down"] == pytest.approx(4e-3, abs=1e-6)


def test_ladder_without_a_trip_fails_the_trip_figures():
    with pytest.raises(FAILS):
        pump.measure_ladder(ladder_data(rises=False), [0, 64, 127, 64], DWELL, SWEEP, STOP)


# deck inputs

IDLE = ["vup up_s 0 0", "vdn dn_s 0 0", "xbup up up_s vddl 0 sg13g2_buf_1", "xbdn dn dn_s vddl 0 sg13g2_buf_1"]


@pytest.fixture
def no_cells(monkeypatch):
    monkeypatch.setattr(pump.spice, "cells", lambda names: "")


def test_deck_without_drivers_holds_up_and_dn_low(no_cells):
    lines = pump.deck("idle", "isweep 0 vctrl 0", 1e-6, 1.2).splitlines()
    assert all(line in lines for line in IDLE)
    assert "isweep 0 vctrl 0" in lines


def test_trim_and_ladder_decks_hold_up_and_dn_low(no_cells):
    for text in (pump.trim_bench()[0], pump.ladder_bench()[0]):
        lines = text.splitlines()
        assert all(line in lines for line in IDLE)


def test_deck_keeps_its_own_drivers(no_cells):
    text, _cycles = pump.pfd_bench()
    lines = text.splitlines()
    assert not any(line in lines for line in IDLE)
    assert sum(line.startswith("xpfd ") for line in lines) == 1


def test_deck_counts_commented_drivers_as_absent(no_cells):
    body = "* xpfd ref ring arm up dn first vddl 0 pfd"
    lines = pump.deck("commented", body, 1e-6, 1.2).splitlines()
    assert all(line in lines for line in IDLE)


def test_deck_with_one_driven_input_fails(no_cells):
    with pytest.raises(ValueError, match="only one of up and dn"):
        pump.deck("half", "vdn dn_s 0 0\nxbdn dn dn_s vddl 0 sg13g2_buf_1", 1e-6, 1.2)
