"""Deck agreement bench tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import deck_agreement  # noqa: E402

NETLIST = """* a core
.subckt core a b
xbias vbn vcc vss bias_beta
xpfd ref ring arm up dn
+ flag vddl vss pfd
xpump up dn t0 t1
+ p0 p1 hold
+ vctrl above vbn vcc vddl vss pump
xout n3p n3n out_p out_n vbn vcc vss out_buf
.ends core
"""


def test_without_instances_drops_each_named_instance_with_its_continuations():
    text = deck_agreement.without_instances(NETLIST, ("xpfd", "xpump"))
    assert "xpfd" not in text and "xpump" not in text
    assert "+ flag" not in text and "+ p0" not in text and "+ vctrl" not in text
    assert "xbias vbn vcc vss bias_beta" in text and "xout n3p" in text
    assert text.count("\n") == NETLIST.count("\n") - 5


def test_without_instances_fails_on_a_missing_instance():
    with pytest.raises(ValueError, match="xpmup"):
        deck_agreement.without_instances(NETLIST, ("xpfd", "xpmup"))


def sine(frequency, stop=100e-9, step=5e-12, chirp=0.0):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * np.pi * (frequency * t + 0.5 * chirp * t ** 2))


def test_settled_frequency_of_a_steady_clock():
    t, v = sine(3.1e9)
    freqs = deck_agreement.settled_frequency(t, v, deck_agreement.WINDOWS, 0.05)
    assert freqs == pytest.approx([3.1e9, 3.1e9], rel=1e-4)


def test_settled_frequency_fails_on_a_drifting_clock():
    # 3.1 GHz at 85 ns rising by 0.1 % in 10 ns
    t, v = sine(3.1e9 - 85e-9 * 3.1e14, chirp=3.1e14)
    with pytest.raises(ValueError, match="not settled"):
        deck_agreement.settled_frequency(t, v, deck_agreement.WINDOWS, 0.05)


def test_settled_frequency_fails_on_a_window_with_no_clock():
    t, v = sine(3.1e9, stop=85e-9)
    with pytest.raises(ValueError):
        deck_agreement.settled_frequency(t, v, deck_agreement.WINDOWS, 0.05)


# band codes of the stepped run

@pytest.mark.parametrize("band, codes", [
    (5, [8, 4, 6, 5]),
    (0, [8, 4, 2, 1]),
    (10, [8, 12, 10, 11]),
    (15, [8, 12, 14, 15]),
    (8, [8, 12, 10, 9]),
])
def test_approximation_codes_as_the_search_tries_them(band, codes):
    assert deck_agreement.approximation_codes(band) == codes


@pytest.mark.parametrize("band", [-1, 16, 5.0, "5", None, True])
def test_approximation_codes_reject_a_band_off_the_code(band):
    with pytest.raises(ValueError):
        deck_agreement.approximation_codes(band)


def test_band_schedule_steps_once_a_band_trial():
    start, trial = deck_agreement.core_search.SEARCH_START, deck_agreement.core_search.BAND_TRIAL
    schedule = deck_agreement.band_schedule(5)
    assert [code for _, code in schedule] == [8, 4, 6, 5, 5]
    assert [t for t, _ in schedule] == pytest.approx([0, start + trial, start + 2 * trial, start + 3 * trial,
                                                      start + 4 * trial])
    assert [code for _, code in deck_agreement.band_schedule(10)] == [8, 12, 10, 11, 10]
    assert [code for _, code in deck_agreement.band_schedule(0)] == [8, 4, 2, 1, 0]


def level(source, t):
    """A PWL source line's value at t, by linear interpolation."""
    fields = source.split("PWL(")[1].rstrip(")").split()
    times, values = np.array(fields[0::2], dtype=float), np.array(fields[1::2], dtype=float)
    return float(np.interp(t, times, values))


def test_register_sources_hold_each_code_through_its_trial():
    schedule = deck_agreement.band_schedule(10)
    lines = deck_agreement.register_sources(schedule, 1.2)
    assert [line.split()[0] for line in lines] == ["vband3_reg", "vband2_reg", "vband1_reg", "vband0_reg"]
    ends = [t for t, _ in schedule[1:]] + [200e-9]
    for (at, code), end in zip(schedule, ends):
        for t in (at + 2 * deck_agreement.STEP_EDGE, 0.5 * (at + end), end - 1e-12):
            read = sum(round(level(line, t) / 1.2) << (3 - k) for k, line in enumerate(lines))
            assert read == code, f"code {read} at {t * 1e9:.3f} ns, {code} due"


def test_with_register_sources_replaces_each_line_once():
    text = "* deck\nvband3_reg band3_reg 0 1.2\nvband2_reg band2_reg 0 0.0\nxcore a b\n"
    out = deck_agreement.with_register_sources(text, ["vband3_reg band3_reg 0 1.2", "vband2_reg band2_reg 0 0.0"],
                                               ["vband3_reg band3_reg 0 PWL(0 1)", "vband2_reg band2_reg 0 PWL(0 0)"])
    assert out == "* deck\nvband3_reg band3_reg 0 PWL(0 1)\nvband2_reg band2_reg 0 PWL(0 0)\nxcore a b\n"


@pytest.mark.parametrize("text", [
    "* deck\nvband3_reg band3_reg 0 0.0\n",
    "* deck\nvband3_reg band3_reg 0 1.2\nvband3_reg band3_reg 0 1.2\n",
])
def test_with_register_sources_fails_on_a_missing_or_repeated_line(text):
    with pytest.raises(ValueError, match="vband3_reg"):
        deck_agreement.with_register_sources(text, ["vband3_reg band3_reg 0 1.2"], ["vband3_reg band3_reg 0 PWL(0 1)"])


# the search's printout while it runs

PRINTOUT = """search: band trial 0 at 8: 2.95e+09 Hz
search: band trial 1 at 4: 3.1e+09 Hz
search: band trial 2 at 6: 3.02e+09 Hz
search: band trial 3 at 7: 2.9"""


def test_tried_codes_leave_out_a_line_still_being_written():
    assert deck_agreement.tried_codes(PRINTOUT) == [8, 4, 6]
    assert deck_agreement.tried_codes(PRINTOUT + "8e+09 Hz\n") == [8, 4, 6, 7]


def test_chosen_band_only_once_printed():
    assert deck_agreement.chosen_band(PRINTOUT) is None
    assert deck_agreement.chosen_band(PRINTOUT + "8e+09 Hz\nsearch: band = 6\n") == 6
    assert deck_agreement.chosen_band("search: band = 6") is None


# trials against the held core

def test_trial_errors_give_each_trial_its_held_rate():
    held = {8: 2.9e9, 4: 3.1e9}
    rows, worst = deck_agreement.trial_errors([(8.0, 2.929e9), (4.0, 3.1e9)], held)
    assert [(code, round(error, 6)) for code, _, _, error in rows] == [(8, 1.0), (4, 0.0)]
    assert worst == pytest.approx(1.0)


def test_trial_errors_take_the_worst_magnitude_in_either_order():
    held = {8: 3.0e9, 4: 3.0e9}
    trials = [(8, 3.003e9), (4, 2.994e9)]
    assert deck_agreement.trial_errors(trials, held)[1] == pytest.approx(0.2)
    assert deck_agreement.trial_errors(trials[::-1], held)[1] == pytest.approx(0.2)


@pytest.mark.parametrize("trials, held", [
    ([(8, 3.0e9), (4, 3.1e9)], {8: 3.0e9}),
    ([], {8: 3.0e9}),
    ([(8, float("nan"))], {8: 3.0e9}),
    ([(8, 3.0e9)], {8: 0.0}),
])
def test_trial_errors_fail_on_a_missing_or_garbled_rate(trials, held):
    with pytest.raises(ValueError):
        deck_agreement.trial_errors(trials, held)


def test_with_register_sources_fails_on_unmatched_lines():
    with pytest.raises(ValueError, match="stepped"):
        deck_agreement.with_register_sources("vband3_reg band3_reg 0 1.2\n", ["vband3_reg band3_reg 0 1.2"], [])
