"""Replaced-loop sequence tests, against the core model and through the loop bench's readers"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import loop  # noqa: E402
import loop_sequence  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
PARAMS = logic.ROOT / "model" / "params_tt.svh"

# ff loop of the sign-off runs: K from the steps, the mux's carry-over and vctrl's lag
FF_GAIN = 0.385
FF_CARRY = 0.275
FF_LAG = 0.84

# Fitted ring about 1.2 V for the model runs, its slope set for FF_GAIN
RING_HZ = 3.0e9
RING_CURVE_HZ_PER_V2 = -0.1e9
RING_V0 = 1.2

# Settling run's layout in the loop bench
SETTLING_EDGES = loop.SETTLING_EDGES
SETTLING_STEPS = [(loop.SETTLING_STEP_EDGE, 20.0), (loop.SETTLING_DOWN_EDGE, -20.0)]
# a start inside the model's quarter-period window, which the sequences here don't clamp
SETTLING_START = -80.0
HELD = slice(loop.SETTLING_STEP_EDGE + 5, loop.SETTLING_DOWN_EDGE)


def param(name):
    match = re.search(rf"^localparam real\s+{name}\s*=\s*(\S+);", PARAMS.read_text(), re.M)
    assert match, f"{PARAMS.name} has no {name}"
    return float(match.group(1))


LOCK_OFFSET = param("PFD_OFFSET_30_PS")


def ring_slope_hz_per_v(gain):
    """Ring slope at RING_V0 that gives the model this K at N = 30."""
    return gain * RING_HZ ** 2 / (param("PUMP_V_PER_PS") * 30 * 1e12)


# Known answers

def test_first_order_loop():
    errors = loop_sequence.error_sequence(0.25, 12, 40.0, lock_offset=-8.0)
    assert errors[0] == 0.0
    for k in range(1, 12):
        assert errors[k] == pytest.approx(-8.0 + 48.0 * 0.75 ** (k - 1), abs=1e-9)


def test_carry_reaches_the_next_error_with_its_sign():
    # d_2 = 20 - 0.25 * 20 = 15, e_2 = 15 - 0.3 * 20 = 9; d_3 = 15 - 0.25 * 9 = 12.75, e_3 = 12.75 - 0.3 * 9
    errors = loop_sequence.error_sequence(0.25, 4, 20.0, carry=0.3)
    assert errors[1:] == pytest.approx([20.0, 9.0, 10.05], abs=1e-9)
    # d_3 = 15 - 0.25 * 21 = 9.75, e_3 = 9.75 + 0.3 * 21
    against = loop_sequence.error_sequence(0.25, 4, 20.0, carry=-0.3)
    assert against[1:] == pytest.approx([20.0, 21.0, 16.05], abs=1e-9)


def test_lag_passes_the_rest_a_cycle_late():
    # q_1 = 5, d_2 = 20 - 0.8 * 5 = 16; q_2 = 4, d_3 = 16 - 0.8 * 4 - 0.2 * 5 = 11.8
    errors = loop_sequence.error_sequence(0.25, 4, 20.0, lag_share=0.8)
    assert errors[1:] == pytest.approx([20.0, 16.0, 11.8], abs=1e-9)


def test_step_lands_on_its_edge_and_the_loop_settles():
    still = loop_sequence.error_sequence(FF_GAIN, 80, 15.0, FF_CARRY, FF_LAG, 1.0)
    moved = loop_sequence.error_sequence(FF_GAIN, 80, 15.0, FF_CARRY, FF_LAG, 1.0, [(30, 20.0), (31, 0.0)])
    assert moved[:30] == still[:30]
    assert moved[30] - still[30] == pytest.approx(-20.0, abs=1e-9)
    assert moved[-1] == pytest.approx(1.0, abs=1e-6)
    later = loop_sequence.error_sequence(FF_GAIN, 80, 15.0, FF_CARRY, FF_LAG, 1.0, [(30, -20.0)])
    assert later[30] - still[30] == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("tau, share", [(2.2e-9, 0.7823), (2.8e-9, 0.7279), (2.89e-9, 0.7201), (1.62e-9, 0.8383)])
def test_share_in_cycle(tau, share):
    assert loop_sequence.share_in_cycle(tau) == pytest.approx(share, abs=1e-4)


def test_ring_errors_undo_the_carry_and_the_step():
    steps = [(3, 20.0)]
    errors = loop_sequence.error_sequence(0.3, 10, 12.0, carry=0.2, steps=steps)
    ring = loop_sequence.ring_errors(errors, 0.2, steps)
    assert math.isnan(ring[0])
    # d_k falls by K e_(k-1) each cycle, whatever the carry and the step
    for k in range(2, 10):
        assert ring[k] == pytest.approx(ring[k - 1] - 0.3 * errors[k - 1], abs=1e-9)


def test_edge_difference_picks_the_worst_edge_in_either_order():
    reference = [0.0, 10.0, 5.0, 2.0, 0.5]
    first = [0.0, 10.5, 5.0, 2.0, 0.5]    # 0.5 on 10, 5 %
    last = [0.0, 10.0, 5.0, 2.0, 0.6]     # 0.1 on the floor of 1, 10 %
    assert loop_sequence.edge_difference_pct(first, reference, 0.0) == pytest.approx(5.0)
    assert loop_sequence.edge_difference_pct(last, reference, 0.0) == pytest.approx(10.0)
    both = [0.0, 10.5, 5.0, 2.0, 0.6]
    assert loop_sequence.edge_difference_pct(both, reference, 0.0) == pytest.approx(10.0)
    assert loop_sequence.edge_difference_pct(both[::-1], reference[::-1], 0.0) == pytest.approx(10.0)
    # measured from the held error, not from zero
    assert loop_sequence.edge_difference_pct([x - 8 for x in first], [x - 8 for x in reference], -8.0) \
        == pytest.approx(5.0)


@pytest.mark.parametrize("arguments", [
    dict(loop_gain=math.nan), dict(loop_gain="0.3"), dict(edges=1), dict(edges=10.0), dict(edges=True),
    dict(lag_share=0.0), dict(lag_share=1.2), dict(carry=1.0), dict(carry=-1.0), dict(start_error=math.inf),
    dict(lock_offset=None), dict(steps=[(0, 20.0)]), dict(steps=[(12, 20.0)]), dict(steps=[(3, math.nan)]),
    dict(steps=[(2.0, 20.0)]),
])
def test_garbled_sequence_inputs(arguments):
    given = dict(loop_gain=0.3, edges=12, start_error=10.0)
    given.update(arguments)
    with pytest.raises(ValueError):
        loop_sequence.error_sequence(**given)


@pytest.mark.parametrize("errors, reference, held", [
    ([1.0, 2.0], [1.0], 0.0), ([], [], 0.0), ([1.0, math.nan], [1.0, 2.0], 0.0), ([1.0], [1.0], math.nan),
])
def test_garbled_difference_inputs(errors, reference, held):
    with pytest.raises(ValueError):
        loop_sequence.edge_difference_pct(errors, reference, held)


def test_garbled_share_inputs():
    for tau, period in ((-1e-9, 10e-9), (2e-9, 0.0), (math.nan, 10e-9)):
        with pytest.raises(ValueError):
            loop_sequence.share_in_cycle(tau, period)


# The core model against the sequence

@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    logic.tools()
    print("compiling the testbench with the core model at tt", flush=True)
    return logic.compile_bench(tmp_path_factory.mktemp("loop_sequence"))


def model_run(bench, carry, lag, start, edges, step_edge, down_edge=None, gain=FF_GAIN, extra=()):
    """The model's step case on the fitted ring: its PFD errors in ps and the K it prints."""
    command = ["vvp", "-n", str(bench), f"+case={loop.MODEL_CASE}", "+band=6", f"+start_error_ps={start:.3f}",
               f"+step_edge={step_edge}", f"+edges={edges}", f"+ring_fa_hz={RING_HZ:.6g}",
               f"+ring_fb_hz_per_v={ring_slope_hz_per_v(gain):.6g}", f"+ring_fc_hz_per_v2={RING_CURVE_HZ_PER_V2:.6g}",
               f"+ring_v0={RING_V0}", f"+carry={carry}", f"+lag_share={lag}", *extra]
    if down_edge is not None:
        command.append(f"+down_edge={down_edge}")
    print(f"running the model: carry {carry}, lag share {lag}, start {start:.1f} ps, {edges} edges", flush=True)
    text = logic.run(command)
    errors = loop.model_errors(text, edges)
    found = re.search(r"^model_loop_gain = (\S+)$", text, re.M)
    assert found, "the model printed no loop gain"
    return errors, float(found.group(1))


def settling_pair(bench, carry, lag=FF_LAG):
    errors, gain = model_run(bench, carry, lag, SETTLING_START, SETTLING_EDGES, *[edge for edge, _ in SETTLING_STEPS])
    sequence = loop_sequence.error_sequence(gain, SETTLING_EDGES, SETTLING_START, FF_CARRY, FF_LAG, LOCK_OFFSET,
                                            SETTLING_STEPS)
    return errors, sequence, gain


def test_model_prints_the_loop_gain_of_its_ring(bench):
    _errors, gain = model_run(bench, FF_CARRY, FF_LAG, 15.0, 30, 2)
    print(f"model loop gain {gain:.4f} on a ring set for {FF_GAIN}")
    assert gain == pytest.approx(FF_GAIN, rel=0.02)


def test_model_with_the_carry_follows_the_sequence(bench):
    errors, sequence, gain = settling_pair(bench, FF_CARRY)
    share = loop_sequence.edge_difference_pct(errors, sequence, LOCK_OFFSET)
    print(f"model with carry {FF_CARRY} and lag {FF_LAG} at K = {gain:.4f} against the sequence: {share:.2f} %")
    assert share < 5.0


def test_model_without_the_carry_misses_the_sequence(bench):
    errors, sequence, gain = settling_pair(bench, 0.0)
    share = loop_sequence.edge_difference_pct(errors, sequence, LOCK_OFFSET)
    print(f"model with exact replacement at K = {gain:.4f} against the carry-over sequence: {share:.0f} %")
    assert share > 5.0


def test_model_without_the_lag_misses_the_sequence(bench):
    errors, sequence, _gain = settling_pair(bench, FF_CARRY, lag=1.0)
    assert loop_sequence.edge_difference_pct(errors, sequence, LOCK_OFFSET) > 5.0


@pytest.mark.parametrize("extra, message", [
    (["+carry=0.2x"], "+carry"), (["+carry=1.5"], "+carry"), (["+lag_share=0"], "+lag_share"),
    (["+lag_share=abc"], "+lag_share"), (["+ring_v0=1.2.3"], "+ring_fa_hz"),
])
def test_model_refuses_garbled_settings(bench, extra, message):
    # $value$plusargs reads the first match, so the garbled setting goes ahead of the good one
    command = ["vvp", "-n", str(bench), f"+case={loop.MODEL_CASE}", *extra, "+band=6", "+start_error_ps=15",
               "+step_edge=2", "+edges=12", f"+ring_fa_hz={RING_HZ:.6g}", "+ring_fb_hz_per_v=7e8",
               "+ring_fc_hz_per_v2=0", "+ring_v0=1.2", "+carry=0.1", "+lag_share=0.9"]
    text = logic.run(command)
    assert any(line.startswith("FAIL") and message in line for line in text.splitlines())
    with pytest.raises(logic.BenchError):
        loop.model_errors(text, 12)


def test_model_refuses_part_of_a_ring_curve(bench):
    text = logic.run(["vvp", "-n", str(bench), f"+case={loop.MODEL_CASE}", "+band=6", "+start_error_ps=15",
                      "+step_edge=2", "+edges=12", "+ring_fa_hz=3e9", "+ring_fb_hz_per_v=7e8"])
    with pytest.raises(logic.BenchError, match="ring_fa_hz"):
        loop.model_errors(text, 12)


# The transistor run's correction fit

def transistor_table(gain, start, carry=0.0, lag=None, offset=1.0):
    """PFD errors (s), the ring's own errors (s) and vctrl before each edge, as the transistor run's table has them."""
    lag = loop_sequence.share_in_cycle(2.8e-9) if lag is None else lag
    steps = [(loop.TRANSISTOR_STEP_EDGE, 20.0)]
    errors = loop_sequence.error_sequence(gain, loop.TRANSISTOR_EDGES, start, carry, lag, offset, steps)
    ring = loop_sequence.ring_errors(errors, carry, steps)

    # vctrl on the loop capacitor takes each comparison's charge at once; the ring follows it with the lag
    fit = dict(osc_fa=RING_HZ, osc_fb=ring_slope_hz_per_v(gain), osc_fc=RING_CURVE_HZ_PER_V2, osc_v0=RING_V0)
    vctrl = [1.18]
    for q in loop_sequence.corrections(errors, gain, offset)[:-1]:
        vctrl.append(vctrl[-1] - q * PS / loop.ring_slope(fit, vctrl[-1]))
    return np.array(errors) * PS, np.array(ring) * PS, np.array(vctrl), fit


def correction_figures(gain, start, carry=0.0, lag=None, offset=1.0):
    """K, the zero-charge error and the settled period error as transistor_figures reads them."""
    pfd, ring, vctrl, fit = transistor_table(gain, start, carry, lag, offset)
    cycles = np.array(loop.FIT_CYCLES)
    errors, samples = pfd[cycles], vctrl[np.append(cycles, cycles[-1] + 1)]
    found = measure.correction_fit(errors, samples, loop.ring_slope(fit, float(np.mean(samples))), lagged=True)
    difference = measure.carried_difference(pfd, ring, found["zero_charge_error"], loop.TRANSISTOR_STEP_EDGE + 1)
    settled = measure.settled_period_error(found["zero_charge_error"], difference)
    return found["loop_gain"], found["zero_charge_error"] / PS, settled / PS


@pytest.mark.parametrize("start", [15.0, -15.0])
@pytest.mark.parametrize("gain", [0.15, 0.25, 0.45])
def test_correction_fit_reads_a_known_gain(gain, start):
    k, zero, settled = correction_figures(gain, start)
    print(f"K {gain} from a {start:+.0f} ps start, 2.8 ns lag: fit K {k:.4f}, zero charge {zero:.3f} ps, "
          f"period error {settled:.3f} ps")
    assert k == pytest.approx(gain, rel=0.05)
    assert zero == pytest.approx(1.0, abs=0.3)
    assert settled == pytest.approx(1.0, abs=0.3)


def test_correction_fit_reads_the_gain_through_the_carry():
    k, zero, _settled = correction_figures(FF_GAIN, 15.0, FF_CARRY, FF_LAG)
    print(f"K {FF_GAIN} with carry {FF_CARRY} and lag {FF_LAG}: fit K {k:.4f}, zero charge {zero:.3f} ps")
    assert k == pytest.approx(FF_GAIN, rel=0.05)
    assert zero == pytest.approx(1.0, abs=0.3)


@pytest.mark.parametrize("start", [15.0, -15.0])
def test_period_error_through_the_carry(start):
    _k, _zero, settled = correction_figures(FF_GAIN, start, FF_CARRY, FF_LAG)
    print(f"period error with carry {FF_CARRY} from a {start:+.0f} ps start: {settled:.3f} ps, "
          f"settled {1.0 + FF_CARRY:.3f} ps")
    assert settled == pytest.approx(1.0 + FF_CARRY, abs=0.3)


# The settling fit and the step comparison

def settling_gain(errors):
    """K of the settling fit as the settling run reads it, before the +20 ps step, against the held error."""
    errors = np.asarray(errors) * PS
    return measure.settling_fit(errors[1:loop.SETTLING_STEP_EDGE], float(np.mean(errors[HELD])))[0]


def test_settling_fit_of_the_model_with_the_carry(bench):
    errors, sequence, _gain = settling_pair(bench, FF_CARRY)
    run, model = settling_gain(sequence), settling_gain(errors)
    print(f"settling fit: {run:.4f} from the carry-over sequence, {model:.4f} from the model with the carry")
    assert model == pytest.approx(run, rel=0.05)
    # what the settling fit reads of K 0.385, carry 0.275 and lag 0.84 from the settling run's -80 ps start
    assert run == pytest.approx(0.331, abs=0.005)


def test_settling_fit_of_the_model_without_the_carry(bench):
    errors, sequence, _gain = settling_pair(bench, 0.0)
    run, model = settling_gain(sequence), settling_gain(errors)
    print(f"settling fit: {run:.4f} from the carry-over sequence, {model:.4f} from the model without it")
    assert abs(model / run - 1) > 0.05


@pytest.mark.xfail(strict=True, reason="K 0.385 with carry 0.275 and lag 0.84 settles by the roots 0.705 and "
                   "-0.303 of z^2 - 0.402 z - 0.213, and the one-pole settling fit over edges 3 to 19 reads 0.331 "
                   "from a -80 ps start and 0.328 from +40 ps, 14 % under the charge")
def test_settling_fit_reads_the_charge_gain():
    sequence = loop_sequence.error_sequence(FF_GAIN, SETTLING_EDGES, SETTLING_START, FF_CARRY, FF_LAG,
                                            LOCK_OFFSET, SETTLING_STEPS)
    assert settling_gain(sequence) == pytest.approx(FF_GAIN, rel=0.05)


def step_share(run, model):
    """step_error_pct of a transistor-run stand-in (ps) against a model run (ps), as the transistor run compares them."""
    edges, step = loop.TRANSISTOR_EDGES, loop.TRANSISTOR_STEP_EDGE
    run = np.asarray(run[:edges]) - LOCK_OFFSET
    model = np.asarray(model[:edges]) - float(np.mean(model[-loop.HELD_TAIL:]))
    return measure.step_error_pct(run[step:], model[step:], count=edges - step - 2)


def step_pair(bench, carry, start=15.0):
    model, gain = model_run(bench, carry, FF_LAG, start, loop.MODEL_EDGES, loop.TRANSISTOR_STEP_EDGE)
    run = loop_sequence.error_sequence(gain, loop.TRANSISTOR_EDGES, start, FF_CARRY, FF_LAG, LOCK_OFFSET,
                                       [(loop.TRANSISTOR_STEP_EDGE, 20.0)])
    return run, model


def test_step_comparison_with_the_carry(bench):
    share = step_share(*step_pair(bench, FF_CARRY))
    print(f"step_error_pct of the carry-over sequence against the model with the carry: {share:.2f} %")
    assert share < 5.0


def test_step_comparison_without_the_carry(bench):
    share = step_share(*step_pair(bench, 0.0))
    print(f"step_error_pct of the carry-over sequence against the model without it: {share:.1f} %")
    assert share > 5.0


# The replaced-edge curve

# the tt core's sweep: steep for a reference 15 to 35 ps early, flat for a later one
TT_CURVE = [(-34.8, -13.79), (-15.0, -2.44), (4.7, 3.29), (25.0, 3.95), (44.8, 6.03)]


def test_curve_on_a_line_is_the_straight_carry():
    line = [(x, 1.0 - 0.3 * x) for x in (-40.0, -10.0, 0.0, 30.0)]
    for error in (-50.0, -12.0, 0.0, 7.5, 45.0):
        assert loop_sequence.replaced_shift(error, curve=line) == pytest.approx(
            loop_sequence.replaced_shift(error, carry=-0.3), abs=1e-12)


def test_curve_keeps_each_side_its_own_slope():
    # the reference 20 ps early (e = +20) on the steep side, 20 ps late on the flat side
    zero = -2.44 + 5.73 * 15.0 / 19.7
    assert loop_sequence.replaced_shift(20.0, curve=TT_CURVE) == pytest.approx(
        -13.79 + 11.35 * 14.8 / 19.8 - zero, abs=1e-9)
    assert loop_sequence.replaced_shift(-20.0, curve=TT_CURVE) == pytest.approx(
        3.29 + 0.66 * 15.3 / 20.3 - zero, abs=1e-9)
    # beyond the ends, along the end segments
    assert loop_sequence.replaced_shift(45.0, curve=TT_CURVE) == pytest.approx(
        -13.79 - 11.35 * 10.2 / 19.8 - zero, abs=1e-9)


@pytest.mark.parametrize("curve", [
    [(0.0, 1.0)], [(5.0, 1.0), (0.0, 2.0)], [(0.0, 1.0), (0.0, 2.0)], [(0.0, 1.0), (5.0, math.nan)],
    [(0.0, 1.0), (5.0,)], "curve",
])
def test_garbled_curves(curve):
    with pytest.raises(ValueError):
        loop_sequence.replaced_shift(1.0, curve=curve)
    with pytest.raises(ValueError):
        loop_sequence.error_sequence(0.3, 12, 20.0, curve=curve)


def curve_args(curve):
    args = [f"+curve_points={len(curve)}"]
    for k, (offset, phase) in enumerate(curve):
        args += [f"+curve_offset_ps_{k}={offset}", f"+curve_phase_ps_{k}={phase}"]
    return args


def curve_share(bench, carry, extra=()):
    """The model's settling run against the sequence of the tt curve, in %, with the model's carry and extra."""
    errors, gain = model_run(bench, carry, FF_LAG, SETTLING_START, SETTLING_EDGES,
                             *[edge for edge, _ in SETTLING_STEPS], extra=extra)
    sequence = loop_sequence.error_sequence(gain, SETTLING_EDGES, SETTLING_START, 0.0, FF_LAG, LOCK_OFFSET,
                                            SETTLING_STEPS, curve=TT_CURVE)
    share = loop_sequence.edge_difference_pct(errors, sequence, LOCK_OFFSET)
    print(f"model with carry {carry} and {len(extra)} more settings at K = {gain:.4f} against the tt curve's "
          f"sequence: {share:.2f} %")
    return share


def test_model_with_the_curve_follows_the_sequence(bench):
    assert curve_share(bench, 0.0, curve_args(TT_CURVE)) < 5.0


def test_model_with_the_straight_slope_misses_the_curve(bench):
    assert curve_share(bench, 0.068) > 5.0


@pytest.mark.parametrize("extra", [
    ["+curve_points=1", "+curve_offset_ps_0=0", "+curve_phase_ps_0=0"],
    ["+curve_points=2", "+curve_offset_ps_0=5", "+curve_phase_ps_0=0", "+curve_offset_ps_1=0", "+curve_phase_ps_1=1"],
    ["+curve_points=2", "+curve_offset_ps_0=0", "+curve_phase_ps_0=0", "+curve_offset_ps_1=5"],
    ["+curve_points=2", "+curve_offset_ps_0=0", "+curve_phase_ps_0=0x", "+curve_offset_ps_1=5", "+curve_phase_ps_1=1"],
    ["+curve_points=2.5"],
])
def test_model_refuses_a_garbled_curve(bench, extra):
    command = ["vvp", "-n", str(bench), f"+case={loop.MODEL_CASE}", *extra, "+band=6", "+start_error_ps=15",
               "+step_edge=2", "+edges=12", f"+ring_fa_hz={RING_HZ:.6g}", "+ring_fb_hz_per_v=7e8",
               "+ring_fc_hz_per_v2=0", "+ring_v0=1.2", "+lag_share=0.9"]
    text = logic.run(command)
    assert any(line.startswith("FAIL") and "+curve_points" in line for line in text.splitlines())
    with pytest.raises(logic.BenchError):
        loop.model_errors(text, 12)


def test_step_comparison_starts_the_model_where_the_run_starts(bench, monkeypatch):
    """A sequence of the model's own loop, started 30 ps from its settled ring error, read as a transistor
    run would be: the comparison starts the model at the same place and agrees within 5 %."""
    monkeypatch.setattr(logic, "compile_bench", lambda folder, params: bench)
    gain, lag = FF_GAIN, FF_LAG
    extra = [f"+ring_fa_hz={RING_HZ:.6g}", f"+ring_fb_hz_per_v={ring_slope_hz_per_v(gain):.6g}",
             "+ring_fc_hz_per_v2=0", f"+ring_v0={RING_V0}", f"+lag_share={lag}", *curve_args(TT_CURVE)]
    held_ring = LOCK_OFFSET - loop_sequence.replaced_shift(LOCK_OFFSET, curve=TT_CURVE)
    start = 30.0
    errors = loop_sequence.error_sequence(gain, loop.TRANSISTOR_EDGES, held_ring + start, 0.0, lag, LOCK_OFFSET,
                                          [(loop.TRANSISTOR_STEP_EDGE, 20.0)], curve=TT_CURVE)
    shift = lambda e: loop_sequence.replaced_shift(e, curve=TT_CURVE)  # noqa: E731
    share, model_gain = loop.transistor_step_comparison("tt", 6, start, np.array(errors) * PS, LOCK_OFFSET * PS,
                                                        extra, shift)
    print(f"step comparison of the model's own sequence: {share:.2f} % at K = {model_gain:.4f}")
    assert share < 5.0
    # the same sequence read from the ring's absolute error misses
    wrong, _ = loop.transistor_step_comparison("tt", 6, held_ring + start, np.array(errors) * PS, LOCK_OFFSET * PS,
                                               extra, shift)
    print(f"started from the absolute ring error: {wrong:.2f} %")
    assert wrong > share + 5.0
