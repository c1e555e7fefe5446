"""Loop bench step comparison tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import loop  # noqa: E402

PS = 1e-12

# PFD error by cycle of a tt transistor run, step at edge 17, alternating after it
RUN = [
    -9.7, -67.1, -60.1, -48.3, -33.5, -24.5, -29.5, -26.9, -28.3, -26.5, -26.2, -24.2, -23.4, -21.6,
    -21.3, -19.1, -19.6, -37.3, -2.0, -30.9, 2.4, -32.6, 4.6, -33.1, 6.1, -32.9, 7.3, -33.2, 8.0,
    -33.1, 8.6, -33.4, 8.9, -33.1, 9.3, -33.4, 9.4, -33.2, 9.6, -33.4, 9.6, -33.2, 9.7,
]


def model_output(k=0.2, settled=-7.9, cycles=30, failures=0, extra=()):
    """Printout of the model case for a loop of gain k."""
    errors = settled + 20 * k * (1 - k) ** (np.arange(cycles) - 1.0)
    errors[0] = settled - 20
    lines = [f"case {loop.MODEL_CASE}", f"pass {loop.MODEL_CASE}: lock held through the step",
             f"step_settled_ps = {settled:.4f}"]
    lines += [f"step_error_ps {i} = {e:.4f}" for i, e in enumerate(errors)]
    lines += list(extra) + ["checks = 6", f"failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_model_errors_less_the_settled_error():
    model = loop.model_errors(model_output())
    assert model.size == 30
    assert model[0] == pytest.approx(-20.0, abs=1e-4)
    assert model[2] == pytest.approx(3.2, abs=1e-4)


def test_saved_run_against_the_model():
    # The run settles at -20.0 ps over edges 14 to 16, and edge 38 (cycle 21 after the step) lies 29.6 ps above that.
    figure = loop.step_comparison(np.array(RUN) * PS, loop.model_errors(model_output()))
    print(f"saved tt run against a model of gain 0.2: {figure:.1f} %")
    assert figure == pytest.approx(100 * (29.6 - 4 * 0.8 ** 20) / 3.2, abs=0.01)


def test_run_that_follows_the_model():
    settled = -20 * PS
    run = np.full(42, settled)
    run[loop.STEP_EDGE:] += loop.model_errors(model_output(k=0.2, cycles=25)) * PS
    model = loop.model_errors(model_output(k=0.2))
    assert loop.step_comparison(run, model) == pytest.approx(0.0, abs=0.01)


def test_saved_run_with_a_missing_edge():
    run = np.array(RUN) * PS
    run[loop.STEP_EDGE + 5] = np.nan
    with pytest.raises(ValueError):
        loop.step_comparison(run, loop.model_errors(model_output()))


@pytest.mark.parametrize("text", [
    model_output(failures=1, extra=["FAIL step_20ps: lock held through the step"]),
    model_output().replace("step_settled_ps = -7.9000\n", ""),
    model_output().replace("step_error_ps 3 =", "step_error_ps 4 ="),
    model_output().replace("step_error_ps 3 = -5.3400", "step_error_ps 3 = x"),
    model_output().replace(f"case {loop.MODEL_CASE}\n", ""),
])
def test_garbled_model_output(text):
    with pytest.raises(logic.BenchError):
        loop.model_errors(text)


def test_no_model_at_a_corner_without_parameters():
    assert loop.model_step("xx") is None
