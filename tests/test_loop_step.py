"""Loop bench step comparison tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import loop  # noqa: E402

PS = 1e-12
EDGES = 43

# PFD error by cycle of a tt transistor run, step at edge 17, alternating after it
RUN = [
    -9.7, -67.1, -60.1, -48.3, -33.5, -24.5, -29.5, -26.9, -28.3, -26.5, -26.2, -24.2, -23.4, -21.6,
    -21.3, -19.1, -19.6, -37.3, -2.0, -30.9, 2.4, -32.6, 4.6, -33.1, 6.1, -32.9, 7.3, -33.2, 8.0,
    -33.1, 8.6, -33.4, 8.9, -33.1, 9.3, -33.4, 9.4, -33.2, 9.6, -33.4, 9.6, -33.2, 9.7,
]


def first_order_loop(k, settled, start, edges=EDGES, step=20.0):
    """PFD errors in ps of a first-order loop started `start` off its settled error, with the bench's step."""
    ring = settled + start
    errors = []
    for edge in range(edges):
        error = ring - (step if edge == loop.STEP_EDGE else 0.0)
        errors.append(error)
        ring -= k * (error - settled)
    return np.array(errors)


def model_output(errors, failures=0, extra=()):
    """Printout of the model case for the given PFD errors."""
    lines = [f"case {loop.MODEL_CASE}", f"pass {loop.MODEL_CASE}: lock held through the step"]
    lines += [f"model_error_ps {i} = {e:.4f}" for i, e in enumerate(errors)]
    lines += [f"model_vctrl_v {i} = {1.18 + 1e-4 * i:.5f}" for i in range(len(errors))]
    lines += ["model_loop_gain = 0.20000"] + list(extra) + ["checks = 6", f"failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_model_errors_read_every_edge():
    errors = first_order_loop(0.2, -7.9, -60.0)
    model = loop.model_errors(model_output(errors), EDGES)
    assert model.size == EDGES
    assert model[0] == pytest.approx(-67.9, abs=1e-4)
    assert model[loop.STEP_EDGE] - model[loop.STEP_EDGE - 1] == pytest.approx(-20 + 12 * 0.8 ** 16, abs=1e-3)


def test_run_that_follows_the_model():
    errors = first_order_loop(0.2, -7.9, -60.0)
    model = loop.model_errors(model_output(errors), EDGES)
    assert loop.step_comparison(errors * PS, model) == pytest.approx(0.0, abs=0.01)


def test_settle_with_a_step_against_the_same_model():
    # The settling is still 4 ps from its end when the step lands, and both runs carry it.
    model = first_order_loop(0.15, 5.0, 60.0)
    run = (model + 0.2 * np.where(np.arange(EDGES) % 2, 1.0, -1.0)) * PS
    assert abs(model[loop.STEP_EDGE - 1] - 5.0) > 3.0
    figure = loop.step_comparison(run, loop.model_errors(model_output(model), EDGES))
    print(f"settling first-order run against its own model: {figure:.2f} %")
    assert figure < 5.0


@pytest.mark.xfail(strict=True, reason="at K = 0.25 the step's share two cycles on is 20 K (1 - K) = 3.75 ps, "
                   "so a 0.2 ps ripple alone reads 5.3 % against the 5 % bar")
def test_tt_settle_with_a_step_against_the_same_model():
    model = first_order_loop(0.25, -4.1, -75.0)
    run = (model + 0.2 * np.where(np.arange(EDGES) % 2, 1.0, -1.0)) * PS
    assert loop.step_comparison(run, loop.model_errors(model_output(model), EDGES)) < 5.0


def test_tt_settle_with_a_small_ripple_against_the_same_model():
    model = first_order_loop(0.25, -4.1, -75.0)
    run = (model + 0.1 * np.where(np.arange(EDGES) % 2, 1.0, -1.0)) * PS
    assert loop.step_comparison(run, loop.model_errors(model_output(model), EDGES)) < 5.0


def test_saved_run_against_the_model():
    # The model has settled at -20 ps with K = 0.2, so from the step on it reads -20 + 4 * 0.8 ** (k - 1),
    # and its held error h over edges 35 to 42 lies 4 * mean(0.8 ** 17..24) above -20. The run holds
    # -11.8625 ps over the same edges, and differs most on edge 21 (k = 4), at -32.6 ps.
    model = first_order_loop(0.2, -20.0, 0.0)
    figure = loop.step_comparison(np.array(RUN) * PS, loop.model_errors(model_output(model), EDGES))
    print(f"saved tt run against a settled model of gain 0.2: {figure:.1f} %")
    h = 4 * np.mean(0.8 ** np.arange(17, 25))
    assert figure == pytest.approx(100 * (32.6 - 11.8625 + 4 * 0.8 ** 3 - h) / (3.2 - h), abs=0.05)


def test_standing_errors_are_not_a_disagreement():
    model = first_order_loop(0.25, -4.1, -75.0)
    assert loop.step_comparison((model + 6.0) * PS, loop.model_errors(model_output(model), EDGES)) \
        == pytest.approx(0.0, abs=0.01)


def test_a_step_response_twice_the_model_s():
    settled = first_order_loop(0.25, 0.0, 0.0)
    run = 2.0 * settled
    # from the step on the model reads 20 * 0.25 * 0.75 ** (k - 1) past its held error, k >= 1
    figure = loop.step_comparison(run * PS, loop.model_errors(model_output(settled), EDGES))
    assert figure == pytest.approx(100.0, abs=1.0)


def test_saved_run_with_a_missing_edge():
    run = np.array(RUN) * PS
    run[loop.STEP_EDGE + 5] = np.nan
    with pytest.raises(ValueError):
        loop.step_comparison(run, first_order_loop(0.2, -20.0, 0.0))


def test_run_and_model_of_different_lengths():
    with pytest.raises(ValueError):
        loop.step_comparison(np.array(RUN) * PS, first_order_loop(0.2, -20.0, 0.0, edges=EDGES - 1))


GOOD = model_output(first_order_loop(0.2, -7.9, -60.0))


@pytest.mark.parametrize("text", [
    model_output(first_order_loop(0.2, -7.9, -60.0), failures=1, extra=["FAIL step_20ps: lock held"]),
    GOOD.replace(f"case {loop.MODEL_CASE}\n", ""),
    GOOD.replace("model_error_ps 3 =", "model_error_ps 4 ="),
    "\n".join(line for line in GOOD.splitlines() if not line.startswith("model_error_ps 3 ")),
    "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"model_error_ps {EDGES - 1} ")),
    GOOD.replace("checks = 6", f"model_error_ps {EDGES} = -7.9000\nchecks = 6"),
    GOOD.replace("model_error_ps 5 = ", "model_error_ps 5 = x"),
    GOOD.replace("model_error_ps 5 = ", "model_error_ps 5 = nan #"),
    GOOD.replace("model_error_ps 5 = ", "model_error_ps 5 "),
    GOOD.replace("model_error_ps 5 = ", "model_error_ps 5.0 = "),
    "\n".join(line for line in GOOD.splitlines() if not line.startswith("model_error_ps")),
])
def test_garbled_model_output(text):
    with pytest.raises(logic.BenchError):
        loop.model_errors(text, EDGES)


def test_model_error_lines_swapped():
    lines = GOOD.splitlines()
    third = lines.index(next(line for line in lines if line.startswith("model_error_ps 3 ")))
    lines[third], lines[third + 1] = lines[third + 1], lines[third]
    with pytest.raises(logic.BenchError):
        loop.model_errors("\n".join(lines), EDGES)


def test_model_run_gets_the_bench_start_and_step(monkeypatch, tmp_path):
    commands = []
    monkeypatch.setattr(logic, "compile_bench", lambda folder, params: tmp_path / "nipsy_tb.vvp")
    monkeypatch.setattr(logic, "run", lambda command: commands.append(command) or GOOD)
    model = loop.model_step("tt", 6, 36.9, EDGES)
    assert model.size == EDGES
    assert commands[0][3:] == [f"+case={loop.MODEL_CASE}", "+band=6", "+start_error_ps=36.900",
                               f"+step_edge={loop.STEP_EDGE}", f"+edges={EDGES}"]


def test_no_model_at_a_corner_without_parameters():
    assert loop.model_step("xx", 6, 36.9, EDGES) is None


# the model's loop gain, lag and carry

def test_model_gain_read_once():
    assert loop.model_gain(GOOD) == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    GOOD.replace("model_loop_gain = 0.20000\n", ""),
    GOOD.replace("model_loop_gain = 0.20000", "model_loop_gain = 0.2x"),
    GOOD.replace("model_loop_gain = 0.20000", "model_loop_gain = -0.2"),
    GOOD.replace("model_loop_gain = 0.20000", "model_loop_gain = 0.2\nmodel_loop_gain = 0.3"),
])
def test_model_gain_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(logic.BenchError):
        loop.model_gain(text)


def test_lag_share_of_known_time_constants():
    # a 2.8 ns lag over 10 ns passes 1 - 0.28 (1 - e^-3.571) of a step
    assert loop.lag_share(2.8e-9) == pytest.approx(0.7278, abs=1e-4)
    assert loop.lag_share(1.6e-9) == pytest.approx(0.8403, abs=1e-4)
    assert loop.lag_share(1e-12) == pytest.approx(1.0, abs=1e-3)
    for tau in (0.0, -1e-9, float("nan"), 1e-6):
        with pytest.raises(ValueError):
            loop.lag_share(tau)


FIT = dict(osc_fa=3.0e9, osc_fb=0.367e9, osc_fc=-0.05e9, osc_v0=1.2055, osc_tau=2.8e-9, core_curve_slope=0.07)


def test_model_args_carry_the_fit():
    args = loop.model_args(FIT)
    assert "+carry=0.07000" in args and "+lag_share=0.72787" in args
    assert "+ring_fa_hz=3.00000000e+09" in args and "+ring_v0=1.205500" in args
    with pytest.raises(ValueError):
        loop.model_args({k: v for k, v in FIT.items() if k != "core_curve_slope"})
    with pytest.raises(ValueError):
        loop.model_args(dict(FIT, osc_tau=float("nan")))


def test_model_run_passes_the_down_step_and_the_fit(monkeypatch, tmp_path):
    commands = []
    monkeypatch.setattr(logic, "compile_bench", lambda folder, params: tmp_path / "nipsy_tb.vvp")
    monkeypatch.setattr(logic, "run", lambda command: commands.append(command) or GOOD)
    run = loop.model_run("tt", 6, -80.0, EDGES, 2, down_edge=14, extra=loop.model_args(FIT))
    assert run["loop_gain"] == pytest.approx(0.2) and run["errors"].size == EDGES
    assert "+down_edge=14" in commands[0] and "+carry=0.07000" in commands[0]


def test_pump_volts_per_ps_from_the_parameters(monkeypatch, tmp_path):
    (tmp_path / "model").mkdir()
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    path = tmp_path / "model" / "params_tt.svh"
    path.write_text("// generated\nlocalparam real   PUMP_V_PER_PS   = 158.0e-6;\n")
    assert loop.pump_volts_per_ps("tt") == pytest.approx(158e-6)
    assert loop.pump_volts_per_ps("ss") is None
    for text in ("", "localparam real   PUMP_V_PER_PS   = 1.58;\n",
                 "localparam real   PUMP_V_PER_PS   = 158.0e-6;\nlocalparam real   PUMP_V_PER_PS   = 1e-4;\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            loop.pump_volts_per_ps("tt")


def test_equation_gain_from_the_pump_and_the_ring():
    # 158 uV/ps into a ring at 3 GHz with 0.367 GHz/V: K = 158e-6 * 1e12 * 30 * 0.367e9 / 9e18
    slope = abs(loop.ring_slope(dict(osc_fa=3.0e9, osc_fb=0.367e9, osc_fc=0.0, osc_v0=1.2), 1.2))
    assert 158e-6 * 1e12 * slope == pytest.approx(0.1933, abs=1e-3)


@pytest.mark.parametrize("readings, figure, agree", [
    (dict(a=0.20, b=0.22, c=0.21), 100 * 0.02 / 0.21, True),
    (dict(a=0.469, b=0.216, c=0.222), 100 * 0.253 / (0.907 / 3), False),
    (dict(a=0.216, b=0.469, c=0.222), 100 * 0.253 / (0.907 / 3), False),
    (dict(a=0.20, b=None, c=0.25), 100 * 0.05 / 0.225, False),
])
def test_gain_readings_spread_in_either_order(readings, figure, agree):
    assert loop.gain_readings(readings) == (pytest.approx(figure, rel=1e-6), agree)


@pytest.mark.parametrize("readings", [dict(a=0.2), dict(a=0.2, b=None), dict(a=0.2, b=float("nan")),
                                      dict(a=0.2, b=-0.2), {}])
def test_gain_readings_need_two_positive_values(readings):
    with pytest.raises(ValueError):
        loop.gain_readings(readings)


# the core's replaced-edge curve

CURVE_S = (np.array([-35e-12, -15e-12, 5e-12, 25e-12, 45e-12]), np.array([-14e-12, -2.5e-12, 3.3e-12, 4.0e-12, 6.0e-12]))


def test_model_args_give_the_curve_point_by_point():
    args = loop.model_args(dict(FIT, core_curve_points=CURVE_S))
    assert "+curve_points=5" in args
    assert "+curve_offset_ps_0=-35.0000" in args and "+curve_phase_ps_0=-14.0000" in args
    assert "+curve_offset_ps_4=45.0000" in args and "+curve_phase_ps_4=6.0000" in args
    assert "+carry=0.07000" in args


@pytest.mark.parametrize("points", [
    (CURVE_S[0][::-1], CURVE_S[1]),
    (CURVE_S[0][:1], CURVE_S[1][:1]),
    (CURVE_S[0], CURVE_S[1][:4]),
    (CURVE_S[0], np.where(CURVE_S[1] > 5e-12, np.nan, CURVE_S[1])),
])
def test_model_args_refuse_a_garbled_curve(points):
    with pytest.raises(ValueError):
        loop.model_args(dict(FIT, core_curve_points=points))


def test_model_shift_follows_the_curve_on_both_sides():
    shift = loop.model_shift(dict(FIT, core_curve_points=CURVE_S))
    # phase at zero offset: -2.5 + 5.8 * 15 / 20 = 1.85 ps
    assert shift(-10.0) == pytest.approx(3.3 + 0.7 * 5 / 20 - 1.85, abs=1e-9)
    assert shift(25.0) == pytest.approx(-14.0 + 11.5 * 10 / 20 - 1.85, abs=1e-9)
    # without a curve, the straight carry
    assert loop.model_shift(FIT)(10.0) == pytest.approx(-0.7, abs=1e-12)
