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
