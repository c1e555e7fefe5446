"""Loop measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

N = 30
T = 1 / 3e9
PS = 1e-12


def waveform(rising, falling, ramp=20 * PS, swing=0.3):
    """Piecewise-linear differential clock through the given edge times."""
    points = []
    for edge in rising:
        points += [(edge - ramp / 2, -swing), (edge + ramp / 2, swing)]
    for edge in falling:
        points += [(edge - ramp / 2, swing), (edge + ramp / 2, -swing)]
    points.sort()
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    return t, v


def ring_edges(cycles, replaced_change=0.0, start=1e-9):
    """clk_out edges for `cycles` reference cycles; every n-th period changed."""
    periods = np.full(cycles * N, T)
    periods[N - 1::N] += replaced_change
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def locked(cycles=40, standing=12 * PS, ripple=0.5 * PS, delay=T / 2):
    """A locked loop: reference edges, window flags, clk_out edges, PFD errors, UP and DN pulses."""
    clk = ring_edges(cycles)
    ref = clk[::N] - delay
    in_window = np.ones(ref.size, dtype=bool)
    pfd = standing + ripple * np.where(np.arange(ref.size) % 2, 1.0, -1.0)
    up = np.ones(ref.size)
    dn = np.ones(ref.size)
    return ref, in_window, clk, pfd, up, dn


def count_held(ref, in_window, clk, pfd, up, dn, step_edge=10):
    cycles = measure.counted_cycles(ref.size, step_edge)
    return measure.held_cycles(ref, in_window, clk, pfd, up, dn, N, cycles)


def pump_waveform(t, rises, widths, ramp=10 * PS, high=1.2):
    """Piecewise-linear CMOS pulses at the pump with the given rises and widths."""
    points = [(t[0], 0.0)]
    for rise, width in zip(rises, widths):
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, high),
                   (rise + width - ramp / 2, high), (rise + width + ramp / 2, 0.0)]
    points.sort()
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


# edges

def test_clean_clock_edges_and_period():
    rising = 2e-9 + T * np.arange(50)
    t, v = waveform(rising, rising + T / 2)
    assert np.allclose(measure.edges(t, v), rising, rtol=0, atol=1e-16)
    assert np.allclose(measure.edges(t, v, rising=False), rising + T / 2, rtol=0, atol=1e-16)
    assert measure.period(measure.edges(t, v)) == pytest.approx(T, rel=0, abs=1e-18)


def test_edges_at_a_level():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.2, 11)
    assert measure.edges(t, v, 0.6) == pytest.approx([0.5e-9], abs=1e-18)
    assert measure.edges(t, v, 0.6, rising=False).size == 0


def test_sampled_sine_edges():
    t = np.sort(np.random.default_rng(1).uniform(0, 20 * T, 4000))
    v = np.sin(2 * np.pi * t / T)
    found = measure.edges(t, v)
    assert found.size == 19
    assert np.allclose(found, T * np.arange(1, 20), rtol=0, atol=0.01 * PS)


# period error

@pytest.mark.parametrize("change", [-3 * PS, 2 * PS])
def test_period_error_recovered_with_its_sign(change):
    clk = ring_edges(25, replaced_change=change)
    ref = clk[N::N] - T / 2
    cycles = np.arange(5, ref.size)
    errors = measure.period_errors(ref, clk, N, cycles)
    assert np.allclose(errors, change, rtol=0, atol=0.1 * PS)


def test_period_error_with_explicit_delay():
    clk = ring_edges(25, replaced_change=-4 * PS)
    ref = clk[N::N] - 0.4 * T
    errors = measure.period_errors(ref, clk, N, np.arange(2, ref.size), delay=0.4 * T)
    assert np.mean(errors) == pytest.approx(-4 * PS, abs=0.1 * PS)


def test_period_error_misses_no_replacement():
    clk = ring_edges(25)
    ref = clk[N::N] - T / 2
    assert np.allclose(measure.period_errors(ref, clk, N, np.arange(1, ref.size)), 0, rtol=0, atol=1e-3 * PS)


# ring's own error

def free_ring(cycles, error, start=1e-9):
    """clk_out edges of a ring whose own error is `error` a reference cycle, every cycle ended by replacement."""
    free = T + error / N
    periods = np.full(cycles * N, free)
    periods[N - 1::N] = N * T - (N - 1) * free
    return start + np.concatenate([[0.0], np.cumsum(periods)])


@pytest.mark.parametrize("error", [3 * PS, -2 * PS])
def test_ring_error_recovered_with_its_sign(error):
    clk = free_ring(10, error)
    ref = clk[N::N] - T / 2
    periods = measure.free_periods(ref, clk, N)
    assert np.allclose(periods, T + error / N, rtol=0, atol=1e-4 * PS)
    assert np.allclose(measure.ring_errors(ref, clk, N, N * T), error, rtol=0, atol=1e-3 * PS)
    # the replaced period carries the opposite error and must not enter
    assert np.allclose(measure.period_errors(ref, clk, N, np.arange(ref.size)), -error,
                       rtol=0, atol=1e-3 * PS)


def test_ring_error_with_too_few_edges_or_no_replacement():
    clk = free_ring(10, 3 * PS)
    ref = np.r_[clk[5] - T / 2, clk[N::N] - T / 2, clk[-1] + 5 * T]
    errors = measure.ring_errors(ref, clk, N, N * T)
    assert np.isnan(errors[0]) and np.isnan(errors[-1])
    assert np.allclose(errors[1:-1], 3 * PS, rtol=0, atol=1e-3 * PS)


def test_ring_error_rejects_bad_input():
    clk = free_ring(5, 3 * PS)
    ref = clk[N::N] - T / 2
    with pytest.raises(ValueError):
        measure.ring_errors([], clk, N, N * T)
    with pytest.raises(ValueError):
        measure.ring_errors(ref, clk[:1], N, N * T)
    with pytest.raises(ValueError):
        measure.ring_errors(np.r_[ref[:2], np.nan], clk, N, N * T)
    with pytest.raises(ValueError):
        measure.ring_errors(ref[::-1], clk, N, N * T)
    with pytest.raises(ValueError):
        measure.ring_errors(ref, clk, N, 0.0)
    with pytest.raises(ValueError):
        measure.free_periods(ref, clk, 1)


# tuning slope and step gain

@pytest.mark.parametrize("slope", [-47e-12, 61e-12])
def test_tuning_slope(slope):
    vctrl = np.linspace(1.15, 1.19, 12)
    periods = T + slope * (vctrl - 1.17) + 0.01 * PS * np.where(np.arange(12) % 2, 1.0, -1.0)
    assert measure.tuning_slope(periods, vctrl) == pytest.approx(slope, rel=0.01)


@pytest.mark.parametrize("periods, vctrl", [
    ([T, T], [1.1, 1.2]),
    ([T, T, np.nan], [1.1, 1.2, 1.3]),
    ([T, T, T], [1.1, 1.2]),
    ([T, T, T], [1.2, 1.2, 1.2]),
    ([T, T, T], [1.1, 1.2, np.inf]),
])
def test_tuning_slope_rejects_bad_input(periods, vctrl):
    with pytest.raises(ValueError):
        measure.tuning_slope(periods, vctrl)


def test_step_gain_of_the_tt_loop():
    # vctrl fell 4.26 mV for a 23.4 ps early ring edge, at -47 ps/V over 30 periods.
    k = measure.step_gain(-4.26e-3, -47e-12, 30, -23.4 * PS)
    assert k == pytest.approx(0.2567, abs=1e-3)
    assert measure.step_gain(4.26e-3, -47e-12, 30, -23.4 * PS) == pytest.approx(-k, abs=1e-12)
    assert measure.step_gain(-4.26e-3, -47e-12, 30, 23.4 * PS) == pytest.approx(-k, abs=1e-12)
    assert measure.step_gain(-4.26e-3, -47e-12, 15, -23.4 * PS) == pytest.approx(k / 2, abs=1e-12)


@pytest.mark.parametrize("args", [
    (-4.26e-3, -47e-12, 30, 0.0),
    (-4.26e-3, 0.0, 30, -23.4 * PS),
    (np.nan, -47e-12, 30, -23.4 * PS),
    (-4.26e-3, -47e-12, 30, np.inf),
    (-4.26e-3, -47e-12, 0, -23.4 * PS),
])
def test_step_gain_rejects_bad_input(args):
    with pytest.raises(ValueError):
        measure.step_gain(*args)


# spur

@pytest.mark.parametrize("amplitude", [1 * PS, 2 * PS])
def test_spur_of_sinusoidal_modulation(amplitude):
    index = np.arange(20 * N)
    clk = 1e-9 + index * T + amplitude * np.sin(2 * np.pi * index / N + 0.3)
    # peak phase 2*pi*f*a gives a sideband of half that
    expected = 20 * np.log10(np.pi * amplitude / T)
    assert measure.ref_spur_dbc(clk, N) == pytest.approx(expected, abs=0.2)


def test_spur_of_period_error():
    clk = ring_edges(20, replaced_change=4 * PS)
    expected = 20 * np.log10(4 * PS / T)
    assert measure.ref_spur_dbc(clk, N) == pytest.approx(expected, abs=0.2)


# held cycles

def test_standing_error_with_ripple_is_held():
    assert count_held(*locked()) == 20


def test_excursion_of_six_ps_is_not_held():
    ref, in_window, clk, pfd, up, dn = locked()
    pfd[30] += 6 * PS
    held = measure.held(ref, in_window, clk, pfd, up, dn, N, measure.counted_cycles(ref.size, 10))
    assert held.sum() == 19
    assert not held[30 - 21]


def test_excursion_of_four_ps_is_held():
    ref, in_window, clk, pfd, up, dn = locked()
    pfd[30] -= 4 * PS
    assert count_held(ref, in_window, clk, pfd, up, dn) == 20


def test_no_pump_pulses_hold_no_cycle():
    ref, in_window, clk, pfd, up, dn = locked()
    assert count_held(ref, in_window, clk, pfd, np.zeros(ref.size), np.zeros(ref.size)) == 0


@pytest.mark.parametrize("missing, edge", [("dn", 27), ("up", 35)])
def test_one_sided_pump_pulse_is_not_held(missing, edge):
    ref, in_window, clk, pfd, up, dn = locked()
    {"up": up, "dn": dn}[missing][edge] = 0
    held = measure.held(ref, in_window, clk, pfd, up, dn, N, measure.counted_cycles(ref.size, 10))
    assert held.sum() == 19
    assert not held[edge - 21]


def test_pulse_widths_count_as_pulses():
    ref, in_window, clk, pfd, up, dn = locked()
    up = np.full(ref.size, 52 * PS)
    dn = np.full(ref.size, 40 * PS)
    dn[24] = 0.0
    assert count_held(ref, in_window, clk, pfd, up, dn) == 19


def test_unfired_cycle_leaves_the_mean():
    # an unfired cycle far off must not pull the mean away from the fired ones
    ref, in_window, clk, pfd, up, dn = locked()
    pfd[25] += 60 * PS
    up[25] = 0
    assert count_held(ref, in_window, clk, pfd, up, dn) == 19


def test_pfd_error_sign():
    ref = 1e-9 + np.arange(5) * 10e-9
    assert np.allclose(measure.pfd_errors(ref, ref + 7 * PS), 7 * PS, rtol=0, atol=0.01 * PS)
    assert np.allclose(measure.pfd_errors(ref, ref - 7 * PS), -7 * PS, rtol=0, atol=0.01 * PS)


def test_missing_ring_side_edge():
    ref = 1e-9 + np.arange(5) * 10e-9
    ring = np.delete(ref + 3 * PS, 2)
    errors = measure.pfd_errors(ref, ring)
    assert np.isnan(errors[2])
    assert np.allclose(np.delete(errors, 2), 3 * PS, rtol=0, atol=0.01 * PS)


def test_missing_comparison_is_not_held():
    ref, in_window, clk, pfd, up, dn = locked()
    pfd[25] = np.nan
    assert count_held(ref, in_window, clk, pfd, up, dn) == 19


def test_extra_ring_edge_is_not_held():
    ref, in_window, clk, pfd, up, dn = locked()
    k = 33
    extra = (clk[(k - 1) * N + 5] + clk[(k - 1) * N + 6]) / 2
    clk = np.sort(np.append(clk, extra))
    counts = measure.edge_counts(ref, clk)
    assert counts[k] == N + 1
    assert np.all(np.delete(counts[1:], k - 1) == N)
    assert count_held(ref, in_window, clk, pfd, up, dn) == 19


def test_window_miss_is_not_held():
    ref, in_window, clk, pfd, up, dn = locked()
    in_window[38] = False
    assert count_held(ref, in_window, clk, pfd, up, dn) == 19


def test_window_read_at_reference_edge():
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    window = np.array([-0.3, -0.3, 0.3, 0.3, -0.3])
    flags = measure.sample(t, window, [0.5e-9, 2.5e-9, 3.9e-9]) > 0
    assert list(flags) == [False, True, False]


def test_short_run_counts_fewer_cycles():
    cycles = measure.counted_cycles(35, 20)
    assert list(cycles) == list(range(25, 35))
    ref, in_window, clk, pfd, up, dn = locked()
    assert count_held(ref, in_window, clk, pfd, up, dn, step_edge=30) == 6


def test_counted_cycles_are_the_last_twenty():
    cycles = measure.counted_cycles(61, 30)
    assert cycles[0] == 41 and cycles[-1] == 60 and cycles.size == 20


# pump pulses

T_REF = 10e-9
VDDL = 1.2
PULSE_REF = 20e-9 + T_REF * np.arange(8)
UP_COUNTS = [1, 1, 1, 0, 1, 1, 2, 1]
DN_COUNTS = [1, 1, 1, 1, 1, 0, 1, 1]


def pump_data(step=2 * PS):
    """UP pulses of 60 ps from 3 ps before each reference edge, none in cycle 3 and a second of
    100 ps 2 ns late in cycle 6; DN pulses of 48 ps from 9 ps after, none in cycle 5."""
    t = np.arange(0, PULSE_REF[-1] + T_REF, step)
    up_rises = [r - 3 * PS for k, r in enumerate(PULSE_REF) if k != 3] + [PULSE_REF[6] + 2e-9]
    up_widths = [60 * PS] * 7 + [100 * PS]
    dn_rises = [r + 9 * PS for k, r in enumerate(PULSE_REF) if k != 5]
    dn_widths = [48 * PS] * 7
    return t, pump_waveform(t, up_rises, up_widths), pump_waveform(t, dn_rises, dn_widths)


def test_pump_pulses_per_reference_edge():
    t, up, dn = pump_data()
    pulses = measure.pump_pulses(t, up, dn, VDDL / 2, PULSE_REF)
    assert list(pulses["up"]) == UP_COUNTS
    assert list(pulses["dn"]) == DN_COUNTS
    expected_up = np.array([60, 60, 60, 0, 60, 60, 160, 60]) * PS
    expected_dn = np.array([48, 48, 48, 48, 48, 0, 48, 48]) * PS
    assert np.allclose(pulses["up_width"], expected_up, rtol=0, atol=1e-3 * PS)
    assert np.allclose(pulses["dn_width"], expected_dn, rtol=0, atol=1e-3 * PS)


def test_pump_pulses_keep_up_and_dn_apart():
    t, up, dn = pump_data()
    pulses = measure.pump_pulses(t, dn, up, VDDL / 2, PULSE_REF)
    assert list(pulses["up"]) == DN_COUNTS
    assert list(pulses["dn"]) == UP_COUNTS


def test_pump_pulses_in_a_narrow_window():
    t, up, dn = pump_data()
    pulses = measure.pump_pulses(t, up, dn, VDDL / 2, PULSE_REF, before=1e-9, after=1e-9)
    assert list(pulses["up"]) == [1, 1, 1, 0, 1, 1, 1, 1]
    assert list(pulses["dn"]) == DN_COUNTS


def test_pump_pulse_without_a_fall_has_no_width():
    t = np.arange(0, 30e-9, 2 * PS)
    ref = [5e-9, 15e-9, 25e-9]
    up = pump_waveform(t, [5e-9, 15e-9, 25e-9], [50 * PS, 50 * PS, 10e-9])
    pulses = measure.pump_pulses(t, up, up, VDDL / 2, ref)
    assert list(pulses["up"]) == [1, 1, 1]
    assert np.allclose(pulses["up_width"][:2], 50 * PS, rtol=0, atol=1e-3 * PS)
    assert np.isnan(pulses["up_width"][2])


def locked_pump(ref, missing_dn=()):
    """UP and DN pulses at every reference edge, DN left out at the given edges."""
    t = np.arange(0, ref[-1] + T_REF / 2, 5 * PS)
    up = pump_waveform(t, ref - 2 * PS, [50 * PS] * ref.size)
    dn_rises = [r + 10 * PS for k, r in enumerate(ref) if k not in missing_dn]
    dn = pump_waveform(t, dn_rises, [40 * PS] * len(dn_rises))
    return t, up, dn


def test_held_cycles_from_pump_waveforms():
    ref, in_window, clk, pfd, _up, _dn = locked()
    t, up, dn = locked_pump(ref)
    pulses = measure.pump_pulses(t, up, dn, VDDL / 2, ref)
    assert count_held(ref, in_window, clk, pfd, pulses["up"], pulses["dn"]) == 20

    t, up, dn = locked_pump(ref, missing_dn=(30,))
    pulses = measure.pump_pulses(t, up, dn, VDDL / 2, ref)
    assert count_held(ref, in_window, clk, pfd, pulses["up"], pulses["dn"]) == 19


# loop gain

def settling(k, settled=7 * PS, start=50 * PS, cycles=20):
    """PFD errors of a loop of gain k, started `start` off its settled error."""
    return settled + start * (1 - k) ** np.arange(cycles)


def test_loop_gain_of_a_quarter():
    k, settled = measure.settling_fit(settling(0.25), 7 * PS)
    assert k == pytest.approx(0.25, abs=1e-9)
    assert settled == pytest.approx(7 * PS, rel=0, abs=1e-3 * PS)
    assert measure.loop_gain(settling(0.25), 7 * PS) == pytest.approx(0.25, abs=1e-9)
    assert measure.bandwidth_mhz(0.25) == pytest.approx(3.98, abs=0.01)


def test_loop_gain_of_four_tenths():
    k = measure.loop_gain(settling(0.4), 7 * PS)
    assert k == pytest.approx(0.4, abs=1e-9)
    assert measure.bandwidth_mhz(k) == pytest.approx(6.37, abs=0.01)


def test_loop_gain_from_below_and_with_overshoot():
    assert measure.loop_gain(settling(0.3, start=-40 * PS), 7 * PS) == pytest.approx(0.3, abs=1e-9)
    k, settled = measure.settling_fit(settling(1.5, settled=-5 * PS), -5 * PS)
    assert k == pytest.approx(1.5, abs=1e-9)
    assert settled == pytest.approx(-5 * PS, rel=0, abs=1e-3 * PS)


def test_loop_gain_behind_two_wild_start_cycles():
    errors = settling(0.25)
    errors[:2] = [-80 * PS, 45 * PS]
    assert measure.loop_gain(errors, 7 * PS) == pytest.approx(0.25, abs=1e-9)
    with pytest.raises(ValueError):
        measure.loop_gain(errors, 7 * PS, skip=0)


@pytest.mark.parametrize("held", [4 * PS, 10 * PS])
def test_loop_gain_fails_three_ps_from_the_held_error(held):
    with pytest.raises(ValueError):
        measure.loop_gain(settling(0.25), held)


@pytest.mark.parametrize("held", [6 * PS, 8 * PS])
def test_loop_gain_holds_one_ps_from_the_held_error(held):
    k, settled = measure.settling_fit(settling(0.25), held)
    assert settled == pytest.approx(7 * PS, rel=0, abs=1e-3 * PS)
    assert measure.loop_gain(settling(0.25), held) == pytest.approx(k, abs=1e-12)
    assert 0.2 < k < 0.3


def test_loop_gain_against_a_settling_that_slows():
    # K rises from 0.1 far from lock to 0.25 near it, so the settling aims past the held error.
    errors = [60 * PS]
    for _ in range(15):
        deviation = errors[-1] - 7 * PS
        k = 0.25 - 0.15 * min(abs(deviation) / (40 * PS), 1)
        errors.append(7 * PS + (1 - k) * deviation)
    with pytest.raises(ValueError):
        measure.loop_gain(errors, 7 * PS)


@pytest.mark.parametrize("ripple", ["alternating", "random"])
def test_loop_gain_survives_ripple(ripple):
    errors = settling(0.25)
    if ripple == "alternating":
        errors += 0.3 * PS * np.where(np.arange(errors.size) % 2, 1.0, -1.0)
    else:
        errors += np.random.default_rng(3).uniform(-0.3 * PS, 0.3 * PS, errors.size)
    assert measure.loop_gain(errors, 7 * PS) == pytest.approx(0.25, abs=0.02)


@pytest.mark.parametrize("errors, held", [
    (np.full(20, 12 * PS), 12 * PS),
    (np.full(20, 12 * PS), 7 * PS),
    (np.zeros(20), 0.0),
    (settling(-0.2), 7 * PS),
    (settling(2.0), 7 * PS),
    (settling(2.5), 7 * PS),
])
def test_loop_gain_rejects_a_loop_that_does_not_settle(errors, held):
    with pytest.raises(ValueError):
        measure.loop_gain(errors, held)


@pytest.mark.parametrize("errors, held", [
    ([], 7 * PS),
    (settling(0.25)[:3], 7 * PS),
    (settling(0.25)[:5], 7 * PS),
    (np.r_[settling(0.25)[:5], np.nan, settling(0.25)[6:]], 7 * PS),
    (np.r_[settling(0.25)[:5], np.inf], 7 * PS),
    (settling(0.25).reshape(4, 5), 7 * PS),
    (settling(0.25), np.nan),
])
def test_loop_gain_rejects_garbled_errors(errors, held):
    with pytest.raises(ValueError):
        measure.loop_gain(errors, held)


@pytest.mark.parametrize("k, f_ref", [(0.0, 100e6), (-0.25, 100e6), (2.0, 100e6), (np.nan, 100e6),
                                      (0.25, 0.0), (0.25, np.inf)])
def test_bandwidth_rejects_bad_input(k, f_ref):
    with pytest.raises(ValueError):
        measure.bandwidth_mhz(k, f_ref)


# step comparison

def step_response(k, step=20.0, cycles=25):
    """PFD errors in ps of a loop of gain k from the edge that carries a reference step, settled error removed."""
    errors = step * k * (1 - k) ** (np.arange(cycles) - 1.0)
    errors[0] = -step
    return errors


def test_equal_step_responses_agree():
    assert measure.step_error_pct(step_response(0.2), step_response(0.2)) == 0.0


def test_half_the_loop_gain_in_the_model():
    # Cycle 2 differs most: 20 * 0.25 * 0.75 = 3.75 ps against 20 * 0.125 * 0.875 = 2.1875 ps.
    transistor, model = step_response(0.25), step_response(0.125)
    assert measure.step_error_pct(transistor, model) == pytest.approx(100 * 1.5625 / 2.1875, abs=1e-9)
    assert measure.step_error_pct(model, transistor) == pytest.approx(100 * 1.5625 / 3.75, abs=1e-9)


def test_step_comparison_skips_the_first_two_cycles():
    transistor = step_response(0.2)
    transistor[:2] += [5.0, -3.0]
    assert measure.step_error_pct(transistor, step_response(0.2)) == 0.0


def test_step_comparison_ends_after_twenty_cycles():
    transistor = step_response(0.2)
    transistor[22:] += 1.0
    assert measure.step_error_pct(transistor, step_response(0.2)) == 0.0
    transistor[21] += 0.5
    assert measure.step_error_pct(transistor, step_response(0.2)) == pytest.approx(100 * 0.5 / 3.2, abs=1e-9)


def first_order_loop(k, settled, start, step_edge, cycles=45, step=20.0):
    """PFD errors of a first-order loop started `start` off its settled error, with a reference step."""
    ring = settled + start
    errors = []
    for edge in range(cycles):
        error = ring - (step if edge == step_edge else 0.0)
        errors.append(error)
        ring -= k * (error - settled)
    return np.array(errors)


def test_settle_with_a_step_against_the_same_model():
    # The settling is still 4 ps from its end when the step lands, and both runs carry it.
    transistor = first_order_loop(0.15, 5.0, 60.0, 17) + 0.2 * np.where(np.arange(45) % 2, 1.0, -1.0)
    model = first_order_loop(0.15, 5.0, 60.0, 17)
    assert abs(model[16] - 5.0) > 3.0
    assert measure.step_error_pct(transistor[17:], model[17:]) < 5.0
    # subtracting the error before the step from one of them counts the rest of the settling in full
    assert measure.step_error_pct(transistor[17:] - (np.mean(transistor[14:17]) - 5.0), model[17:]) > 20.0


def test_standing_error_left_in_counts_in_full():
    assert measure.step_error_pct(step_response(0.2) - 1.0, step_response(0.2)) == pytest.approx(100 / 3.2, abs=1e-9)


@pytest.mark.parametrize("transistor, model", [
    ([], step_response(0.2)),
    (step_response(0.2), []),
    (step_response(0.2)[:21], step_response(0.2)),
    (step_response(0.2), step_response(0.2)[:21]),
    (np.r_[step_response(0.2)[:5], np.nan, step_response(0.2)[6:]], step_response(0.2)),
    (step_response(0.2), np.r_[np.nan, step_response(0.2)[1:]]),
    (step_response(0.2), np.r_[step_response(0.2)[:9], np.inf, step_response(0.2)[10:]]),
    (step_response(0.2), np.zeros(25)),
    (step_response(0.2).reshape(5, 5), step_response(0.2)),
    (["-20", "4", "x"] + [0.0] * 22, step_response(0.2)),
])
def test_step_comparison_rejects_garbled_input(transistor, model):
    with pytest.raises(ValueError):
        measure.step_error_pct(transistor, model)


# worst

@pytest.mark.parametrize("values, expected", [
    ([3.0, -5.0], -5.0),
    ([-5.0, 3.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
])
def test_worst_in_either_order(values, expected):
    assert measure.worst(values) == expected


# power

def test_power_is_time_weighted():
    before = np.linspace(0, 2e-9, 21)
    after = np.array([2e-9 + 1e-15, 4e-9])
    t = np.concatenate([before, after])
    current = np.where(t <= 2e-9, 1e-3, 3e-3)
    assert measure.power_mw(t, [current], [2.5], 0, 4e-9) == pytest.approx(5.0, rel=1e-3)


def test_power_sums_supplies():
    t = np.linspace(0, 1e-9, 5)
    power = measure.power_mw(t, [np.full(5, 2e-3), np.full(5, 1e-3)], [2.5, 1.2], 0.2e-9, 0.8e-9)
    assert power == pytest.approx(6.2)


# missing or garbled input

@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
])
def test_edges_rejects_garbled_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.edges(t, v)


def test_pfd_errors_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.pfd_errors([], [1e-9])
    with pytest.raises(ValueError):
        measure.pfd_errors([1e-9, 11e-9], [])
    with pytest.raises(ValueError):
        measure.pfd_errors([1e-9, np.nan], [1e-9])


def test_held_rejects_mismatched_lengths():
    ref, in_window, clk, pfd, up, dn = locked()
    cycles = measure.counted_cycles(ref.size, 10)
    with pytest.raises(ValueError):
        measure.held(ref, in_window[:-1], clk, pfd, up, dn, N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd[:-1], up, dn, N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd, up[:-1], dn, N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd, up, dn[1:], N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd, up, dn, N, [0, 5])
    with pytest.raises(ValueError):
        measure.held([], [], clk, [], [], [], N, [])


def test_held_rejects_garbled_edges():
    ref, in_window, clk, pfd, up, dn = locked()
    cycles = measure.counted_cycles(ref.size, 10)
    bad = clk.copy()
    bad[7] = np.nan
    with pytest.raises(ValueError):
        measure.held(ref, in_window, bad, pfd, up, dn, N, cycles)
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk[::-1], pfd, up, dn, N, cycles)


@pytest.mark.parametrize("which, value", [
    ("up", np.nan),
    ("dn", np.inf),
    ("up", -1.0),
])
def test_held_rejects_garbled_pulses(which, value):
    ref, in_window, clk, pfd, up, dn = locked()
    pulses = dict(up=up, dn=dn)
    pulses[which][12] = value
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd, pulses["up"], pulses["dn"], N, measure.counted_cycles(ref.size, 10))


def test_held_rejects_two_dimensional_pulses():
    ref, in_window, clk, pfd, up, dn = locked()
    with pytest.raises(ValueError):
        measure.held(ref, in_window, clk, pfd, np.column_stack([up, up]), dn, N, measure.counted_cycles(ref.size, 10))


def test_period_errors_reject_bad_input():
    clk = ring_edges(3)
    ref = clk[N::N] - T / 2
    with pytest.raises(ValueError):
        measure.period_errors(ref, clk[:N], N, [1])
    with pytest.raises(ValueError):
        measure.period_errors(ref, clk, N, [])
    with pytest.raises(ValueError):
        measure.period_errors([], clk, N, [0])
    with pytest.raises(ValueError):
        measure.period_errors(ref, clk, N, [0, 5])
    with pytest.raises(ValueError):
        measure.period_errors(ref[:1] - 5e-9, clk, N, [0])


def test_spur_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(ring_edges(1), N)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc([], N)
    with pytest.raises(ValueError):
        measure.ref_spur_dbc(np.append(ring_edges(3), np.nan), N)


def test_counted_cycles_reject_bad_input():
    with pytest.raises(ValueError):
        measure.counted_cycles(1, 0)
    with pytest.raises(ValueError):
        measure.counted_cycles(40, 40)


def test_power_rejects_bad_input():
    t = np.linspace(0, 1e-9, 5)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.ones(4)], [2.5], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.ones(5)], [2.5, 1.2], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [], [], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.ones(5)], [2.5], 0, 2e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.full(5, np.nan)], [2.5], 0, 1e-9)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, np.nan])


def pump_case(case):
    t, up, dn = pump_data(step=20 * PS)
    ref = PULSE_REF.copy()
    level = VDDL / 2
    windows = {}
    if case == "nan sample":
        up[1000] = np.nan
    elif case == "short dn":
        dn = dn[:-1]
    elif case == "decreasing time":
        t = t[::-1]
    elif case == "repeated time":
        t[10] = t[9]
    elif case == "empty":
        t, up, dn = [], [], []
    elif case == "no reference edges":
        ref = []
    elif case == "reference edges out of order":
        ref[[2, 3]] = ref[[3, 2]]
    elif case == "reference edge after the waveform":
        ref = np.append(ref, t[-1] + T_REF)
    elif case == "nan level":
        level = np.nan
    elif case == "overlapping windows":
        windows = dict(before=6e-9, after=6e-9)
    elif case == "negative window":
        windows = dict(before=-1e-9, after=1e-9)
    elif case == "one edge without windows":
        ref = ref[:1]
    elif case == "two-dimensional waveform":
        up = np.column_stack([up, up])
    return t, up, dn, level, ref, windows


@pytest.mark.parametrize("case", [
    "nan sample", "short dn", "decreasing time", "repeated time", "empty", "no reference edges",
    "reference edges out of order", "reference edge after the waveform", "nan level",
    "overlapping windows", "negative window", "one edge without windows", "two-dimensional waveform",
])
def test_pump_pulses_reject_garbled_input(case):
    t, up, dn, level, ref, windows = pump_case(case)
    with pytest.raises(ValueError):
        measure.pump_pulses(t, up, dn, level, ref, **windows)


def test_pump_pulses_of_one_edge_with_windows():
    t, up, dn = pump_data()
    pulses = measure.pump_pulses(t, up, dn, VDDL / 2, PULSE_REF[:1], before=1e-9, after=1e-9)
    assert list(pulses["up"]) == [1] and list(pulses["dn"]) == [1]


# ring's own error less the PFD's through the carry-over

PS_ = 1e-12


@pytest.mark.parametrize("carry", [0.275, -0.275, 0.0])
def test_carried_difference_at_the_zero_charge_error(carry):
    pfd = np.array([0.0, 15.0, 35.0, 12.0, 6.5, 3.8, 2.4, 1.7, 1.35, 1.17, 1.08, 1.04, 1.02]) * PS_
    ring = np.full(pfd.size, np.nan)
    ring[1:] = pfd[1:] + 4.0 * PS_ + carry * pfd[:-1]
    # settled at 1 ps the difference is 4 ps plus carry times 1 ps, where the last cycles' mean is not
    assert measure.carried_difference(pfd, ring, 1.0 * PS_, 3) == pytest.approx((4.0 + carry) * PS_, abs=1e-15)
    assert measure.carried_difference(pfd, ring, -2.0 * PS_, 3) == pytest.approx((4.0 - 2 * carry) * PS_, abs=1e-15)


def test_carried_difference_skips_unread_cycles():
    pfd = np.array([0.0, 15.0, 35.0, 12.0, 6.5, 3.8, 2.4, 1.7]) * PS_
    ring = np.r_[np.nan, pfd[1:] + 2.0 * PS_ + 0.4 * pfd[:-1]]
    ring[5] = np.nan
    assert measure.carried_difference(pfd, ring, 1.0 * PS_, 2) == pytest.approx(2.4 * PS_, abs=1e-15)


@pytest.mark.parametrize("pfd, ring, zero, first", [
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0], 0.0, 1),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, np.nan, 4.0, 5.0], 0.0, 1),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 5.0], np.nan, 1),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 5.0], 0.0, 0),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0, 5.0], 0.0, 5),
    ([], [], 0.0, 1),
])
def test_carried_difference_rejects_what_it_cannot_read(pfd, ring, zero, first):
    with pytest.raises(ValueError):
        measure.carried_difference(pfd, ring, zero, first)
