"""Logic and model bench parsing tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import model  # noqa: E402
from logic import BenchError  # noqa: E402


def case_output(name, failures=0, checks=9, extra=()):
    lines = [f"case {name}", f"{name}: cold start at N = 30, 27 C", f"pass {name}: locks (247.1 us)",
             "  N = 24: band 11 preset 66 trim 0 sampler trim 32, free-running error 0.080 %"]
    lines += [f"FAIL {name}: check {k}" for k in range(failures)]
    lines += list(extra) + [f"checks = {checks}", f"failures = {failures}", "tb/nipsy_tb.sv:600: $finish called"]
    return "\n".join(lines) + "\n"


def outputs(**failures):
    found = {name: case_output(name, count) for name, count in failures.items()}
    found["too_slow"] = case_output("too_slow", extra=["cal_fail_flagged = 1"])
    return found


# Known good output

def test_case_figures():
    found = logic.parse_case("cold_30", case_output("cold_30", failures=2, checks=11))
    assert found["failures"] == 2
    assert found["checks"] == 11


def test_summary_adds_failures_in_either_order():
    first = logic.summarise(outputs(cold_24=2, cold_27=3))
    second = logic.summarise(dict(reversed(list(outputs(cold_24=2, cold_27=3).items()))))
    for summary in (first, second):
        assert summary["failures"] == 5
        assert summary["cal_fail_flagged"] == 1
        assert sorted(summary["failing"]) == ["cold_24", "cold_27"]


def test_flag_of_zero_is_reported():
    found = outputs(cold_30=0)
    found["too_slow"] = case_output("too_slow", failures=1, extra=["cal_fail_flagged = 0"])
    summary = logic.summarise(found)
    assert summary["cal_fail_flagged"] == 0
    assert summary["failures"] == 1


def test_reset_count():
    assert logic.parse_reset("reset released\nsamples = 424\nreset_unknown_outputs = 3\n") == 3


def test_case_list():
    assert logic.parse_cases("case cold_24\ncase too_slow\n") == ["cold_24", "too_slow"]


def test_model_figures():
    text = case_output("lock_times", extra=["ratios_locked = 3", "lock_time_start_us = 0.800",
                                            "lock_time_change_us = 0.810"])
    result = model.parse_model(text)
    assert result == dict(failures=0, ratios_locked=3, lock_time_start_us=0.8, lock_time_change_us=0.81)


# Missing lines

def test_missing_failures_line():
    text = case_output("cold_30").replace("failures = 0\n", "")
    with pytest.raises(BenchError, match="no failures line"):
        logic.parse_case("cold_30", text)


def test_case_that_never_started():
    text = case_output("cold_30").replace("case cold_30\n", "")
    with pytest.raises(BenchError, match="did not start"):
        logic.parse_case("cold_30", text)


def test_missing_flag():
    found = outputs(cold_30=0)
    found["too_slow"] = case_output("too_slow")
    with pytest.raises(BenchError, match="cal_fail_flagged"):
        logic.summarise(found)


def test_flag_case_not_run():
    with pytest.raises(BenchError, match="too_slow"):
        logic.summarise({"cold_30": case_output("cold_30")})


def test_missing_reset_count():
    with pytest.raises(BenchError, match="reset_unknown_outputs"):
        logic.parse_reset("samples = 424\n")


def test_empty_case_list():
    with pytest.raises(BenchError):
        logic.parse_cases("error: no +case=NAME given\n")


def test_missing_model_figure():
    text = case_output("lock_times", extra=["ratios_locked = 3", "lock_time_start_us = 0.800"])
    with pytest.raises(BenchError, match="lock_time_change_us"):
        model.parse_model(text)


# Garbled lines

@pytest.mark.parametrize("line", ["failures = 2x", "failures = ", "failures = two"])
def test_garbled_failures(line):
    text = case_output("cold_30").replace("failures = 0", line)
    with pytest.raises(BenchError):
        logic.parse_case("cold_30", text)


@pytest.mark.parametrize("line", ["failures = 1.5", "failures = -1", "failures = nan"])
def test_failures_not_a_count(line):
    text = case_output("cold_30").replace("failures = 0", line)
    with pytest.raises(BenchError):
        logic.parse_case("cold_30", text)


def test_figure_printed_twice():
    text = case_output("cold_30", extra=["failures = 0"])
    with pytest.raises(BenchError, match="twice"):
        logic.parse_case("cold_30", text)


def test_flag_out_of_range():
    found = outputs(cold_30=0)
    found["too_slow"] = case_output("too_slow", extra=["cal_fail_flagged = 2"])
    with pytest.raises(BenchError):
        logic.summarise(found)


def test_garbled_reset_count():
    with pytest.raises(BenchError):
        logic.parse_reset("samples = 424\nreset_unknown_outputs = x\n")


def test_garbled_model_figure():
    text = case_output("lock_times", extra=["ratios_locked = 3", "lock_time_start_us = 0.8us",
                                            "lock_time_change_us = 0.810"])
    with pytest.raises(BenchError):
        model.parse_model(text)


# Parameter file the model includes

def test_params_file_gives_the_trim_reach():
    import blocks

    fit = dict(bands=[3.5e9 - 0.09e9 * k for k in range(16)], kv=0.377e9, span_low=0.0751, span_high=0.0737,
               band_points=[(0.6, 2.47e9), (0.9, 2.52e9), (1.2, 2.63e9), (1.5, 2.73e9), (1.8, 2.79e9)],
               volts_per_ps=158.0e-6, capacitance=1.634e-12, ladder_zero=0.6041, ladder_step=0.009398,
               trim_lsb=30.0e-9, trim_ps=-1.163)
    text = blocks.params_text(fit, dict(name="tt", process="tt", vdd=2.5, temp=27), "make blocks CORNER=tt")
    print("parameter file: trim step -1.163 ps reaches +37.2 ps at code -32 and -36.1 ps at +31")
    assert "// Trim DAC: 30.00 nA a code, lock point move a code, -36.1 to +37.2 ps over codes -32 to +31" \
        in text.splitlines()
    assert "localparam real   TRIM_STEP_PS    = -1.163;" in text.splitlines()
