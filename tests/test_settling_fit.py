"""Settling run fit tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import settling_fit  # noqa: E402

GHZ = 1e9
NS = 1e-9
PS = 1e-12


def track(tau, steps, start=2.9 * GHZ, period=0.33 * NS, end=40 * NS):
    """Frequency by period of a ring that moves to each (t_step, f_end) with time constant tau."""
    times = np.arange(0.2 * NS, end, period)
    freqs = np.full(times.size, start)
    level = start
    for t_step, f_end in steps:
        after = times >= t_step
        freqs[after] = f_end + (level - f_end) * np.exp(-(times[after] - t_step) / tau)
        level = f_end
    return times, freqs


# time constant and settled rates

@pytest.mark.parametrize("tau", [1.6 * NS, 2.2 * NS, 2.9 * NS])
def test_exponential_settling_known(tau):
    print(f"two vctrl steps with a {tau / NS:.1f} ns time constant")
    times, freqs = track(tau, [(14 * NS, 3.1 * GHZ), (26 * NS, 3.0 * GHZ)], end=38 * NS)
    found, ends = settling_fit.exponential_settling(times, freqs, [(14 * NS, 26 * NS), (26 * NS, 38 * NS)])
    assert found == pytest.approx(tau, rel=0.02)
    assert ends == pytest.approx([3.1 * GHZ, 3.0 * GHZ], rel=1e-5)


def test_exponential_settling_reads_the_unsettled_end():
    print("a trial's mean would read 4 % of the move short; the fit gives the settled rate")
    times, freqs = track(2.9 * NS, [(14 * NS, 3.2 * GHZ), (26 * NS, 3.0 * GHZ)], end=38 * NS)
    late = (times > 21 * NS) & (times < 26 * NS)
    assert freqs[late].mean() < 3.2 * GHZ - 1e-3 * GHZ
    _tau, ends = settling_fit.exponential_settling(times, freqs, [(14 * NS, 26 * NS), (26 * NS, 38 * NS)])
    assert ends[0] == pytest.approx(3.2 * GHZ, rel=1e-5)


def test_exponential_settling_window_order():
    print("settled rates come back in the order of the windows")
    times, freqs = track(2.0 * NS, [(14 * NS, 3.1 * GHZ), (26 * NS, 3.0 * GHZ)], end=38 * NS)
    _tau, ends = settling_fit.exponential_settling(times, freqs, [(26 * NS, 38 * NS), (14 * NS, 26 * NS)])
    assert ends == pytest.approx([3.0 * GHZ, 3.1 * GHZ], rel=1e-5)


def test_exponential_settling_refuses():
    print("flat, short and garbled tracks are refused")
    times, freqs = track(2.0 * NS, [])
    with pytest.raises(ValueError, match="hardly moves"):
        settling_fit.exponential_settling(times, freqs, [(14 * NS, 26 * NS)])
    times, freqs = track(2.0 * NS, [(14 * NS, 3.1 * GHZ)])
    with pytest.raises(ValueError, match="points in the step"):
        settling_fit.exponential_settling(times, freqs, [(14 * NS, 15 * NS)])
    with pytest.raises(ValueError, match="end of the"):
        settling_fit.exponential_settling(times, freqs, [(14 * NS, 26 * NS)], taus=np.linspace(0.1, 0.5, 5) * NS)
    with pytest.raises(ValueError, match="no step windows"):
        settling_fit.exponential_settling(times, freqs, [])
    freqs[5] = np.nan
    with pytest.raises(ValueError):
        settling_fit.exponential_settling(times, freqs, [(14 * NS, 26 * NS)])


# rate against vctrl

@pytest.mark.parametrize("f_end", [2.93 * GHZ, 3.12 * GHZ])
def test_settled_end_known(f_end):
    print(f"one step to {f_end / GHZ:.2f} GHz from 3.04 GHz with the time constant given, falling and rising")
    times, freqs = track(2.3 * NS, [(14 * NS, 3.04 * GHZ), (26 * NS, f_end)], start=3.04 * GHZ, end=38 * NS)
    assert settling_fit.settled_end(times, freqs, 26 * NS, 38 * NS, 2.3 * NS) == pytest.approx(f_end, rel=1e-6)
    print("a time constant twice the true one reads the settled rate wrong by more than a tenth of the move")
    wrong = settling_fit.settled_end(times, freqs, 26 * NS, 38 * NS, 4.6 * NS)
    assert abs(wrong - f_end) > 0.1 * abs(f_end - 3.04 * GHZ)


def test_settled_end_skips_a_band_switch():
    print("a band switch that disturbs the first 1.5 ns of a step: skipped at 2 ns, read 5 % off at 0.7 ns")
    times, freqs = track(2.3 * NS, [(26 * NS, 2.93 * GHZ)], start=3.04 * GHZ, end=38 * NS)
    disturbed = (times > 26 * NS) & (times < 27.5 * NS)
    freqs[disturbed] = 2.80 * GHZ
    good = settling_fit.settled_end(times, freqs, 26 * NS, 38 * NS, 2.3 * NS, skip=settling_fit.BAND_SKIP)
    assert good == pytest.approx(2.93 * GHZ, rel=1e-6)
    bad = settling_fit.settled_end(times, freqs, 26 * NS, 38 * NS, 2.3 * NS)
    assert abs(bad - 2.93 * GHZ) > 1e-3 * GHZ


def test_settled_end_refuses():
    print("flat, short, garbled tracks and a time constant that is no time are refused")
    times, freqs = track(2.0 * NS, [])
    with pytest.raises(ValueError, match="hardly moves"):
        settling_fit.settled_end(times, freqs, 14 * NS, 26 * NS, 2.0 * NS)
    times, freqs = track(2.0 * NS, [(14 * NS, 3.1 * GHZ)])
    with pytest.raises(ValueError, match="points in the step"):
        settling_fit.settled_end(times, freqs, 14 * NS, 15 * NS, 2.0 * NS)
    for tau in (0.0, -2.0 * NS, float("nan")):
        with pytest.raises(ValueError, match="positive time"):
            settling_fit.settled_end(times, freqs, 14 * NS, 26 * NS, tau)
    freqs[5] = np.nan
    with pytest.raises(ValueError):
        settling_fit.settled_end(times, freqs, 14 * NS, 26 * NS, 2.0 * NS)


def test_rate_curve_parabola():
    print("three trials give the parabola through them")
    rate = (3.0 * GHZ, 0.3 * GHZ, -0.05 * GHZ)
    points = [(v, rate[0] + rate[1] * (v - 1.2) + rate[2] * (v - 1.2) ** 2) for v in (1.2, 1.4, 0.95)]
    assert settling_fit.rate_curve(points, 1.2) == pytest.approx(rate, rel=1e-9, abs=1.0)


def test_rate_curve_line_from_coincident_points():
    print("two trials within 10 mV count once and give a line")
    points = [(1.2, 3.0 * GHZ), (1.4, 3.06 * GHZ), (1.405, 3.0615 * GHZ)]
    fa, fb, fc = settling_fit.rate_curve(points, 1.2)
    assert fc == 0
    assert fb == pytest.approx(0.3 * GHZ, rel=1e-6)
    assert fa == pytest.approx(3.0 * GHZ, rel=1e-9)


def test_rate_curve_refuses():
    print("a falling rate, one point and a NaN are refused")
    with pytest.raises(ValueError, match="does not rise"):
        settling_fit.rate_curve([(1.2, 3.0 * GHZ), (1.4, 2.9 * GHZ)], 1.2)
    with pytest.raises(ValueError, match="fewer than two"):
        settling_fit.rate_curve([(1.2, 3.0 * GHZ), (1.201, 3.0 * GHZ)], 1.2)
    with pytest.raises(ValueError, match="finite positive"):
        settling_fit.rate_curve([(1.2, np.nan), (1.4, 3.0 * GHZ)], 1.2)


def test_vctrl_for():
    print("vctrl for a rate on the fitted curve")
    rate = (3.0 * GHZ, 0.3 * GHZ, -0.05 * GHZ)
    v = settling_fit.vctrl_for(rate, 1.2, 2.95 * GHZ, 0.6, 1.8)
    x = v - 1.2
    assert rate[0] + rate[1] * x + rate[2] * x * x == pytest.approx(2.95 * GHZ, rel=1e-9)
    assert v < 1.2
    with pytest.raises(ValueError, match="outside"):
        settling_fit.vctrl_for(rate, 1.2, 3.5 * GHZ, 0.6, 1.8)


# levels, delays and edges

def test_levels_and_edge_time():
    print("a trapezoid of 2.2 to 2.5 V with 50 ps ramps")
    t = np.arange(0, 4 * NS, 1 * PS)
    phase = (t % (1 * NS)) / PS
    v = np.interp(phase, [0, 50, 500, 550, 1000], [2.2, 2.5, 2.5, 2.2, 2.2])
    high, low = settling_fit.levels(v)
    assert (high, low) == pytest.approx((2.5, 2.2), abs=1e-6)
    assert settling_fit.edge_time(t, v, high, low) == pytest.approx(30 * PS, rel=0.02)
    with pytest.raises(ValueError, match="does not switch"):
        settling_fit.levels(np.full(20, 1.0))
    with pytest.raises(ValueError, match="above low"):
        settling_fit.edge_time(t, v, low, high)


def test_delay_after():
    print("edges 120 ps after a clock of 333 ps, and the two swapped")
    clock = np.arange(10) * 333 * PS
    later = clock[::3] + 120 * PS
    assert settling_fit.delay_after(later, clock) == pytest.approx(120 * PS)
    with pytest.raises(ValueError, match="spread"):
        settling_fit.delay_after(clock[1:], later)
    jittered = later + np.array([0, 8, 0, 0]) * PS
    with pytest.raises(ValueError, match="spread"):
        settling_fit.delay_after(jittered, clock)
    with pytest.raises(ValueError):
        settling_fit.delay_after([1 * NS], clock)


# zero-charge error

def test_zero_charge_error():
    print("vctrl moves 0.25 mV a ps of error about -6 ps")
    errors = np.array([12.0, 4.0, -20.0, -9.0, -7.0, -6.5]) * PS
    vctrl = np.concatenate([[1.2], 1.2 + np.cumsum(0.25e-3 * (errors / PS + 6.0))])
    assert loop.zero_charge_error(errors, vctrl) == pytest.approx(-6.0 * PS, abs=1e-3 * PS)
    assert loop.zero_charge_error(errors, vctrl[::-1]) != pytest.approx(-6.0 * PS, abs=1 * PS)
    with pytest.raises(ValueError, match="one more"):
        loop.zero_charge_error(errors, vctrl[:-1])
