"""Held operating point tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import held_point  # noqa: E402
import spice  # noqa: E402

PRINTOUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
above_preset = 1.199e+00
n.xbias.xm1.nsg13_hv_pmos#bi = 2.4999997640e+00
vbn = 1.0832e+00
xbias.net3 = 1.52e+00
xpump.tr_p = 1.4156e+00
xpump.tr_n = 5.765e-01
xpump.vbnf = 1.0832e+00
xpump.vbp = 1.2428e+00
xpump.vrep = 1.2061e+00
xpump.vdum = 1.2052e+00
vforce#branch = -3.1e-09
"""


def test_parse_keeps_the_two_cells_and_vbn():
    points = held_point.parse(PRINTOUT)
    assert points["vbn"] == pytest.approx(1.0832)
    assert points["xpump.tr_n"] == pytest.approx(0.5765)
    assert points["xbias.net3"] == pytest.approx(1.52)
    assert "above_preset" not in points
    assert not any("#" in name for name in points)
    assert len(points) == 8


@pytest.mark.parametrize("text", [
    PRINTOUT.replace("xpump.tr_n = 5.765e-01", "xpump.tr_n = 5.7x5e-01"),
    PRINTOUT.replace("xpump.tr_n = 5.765e-01\n", ""),
    PRINTOUT.replace("vbn = 1.0832e+00\n", ""),
    "",
])
def test_parse_fails_on_a_garbled_or_missing_node(text):
    with pytest.raises(spice.SimulationError):
        held_point.parse(text)


def test_ic_lines_put_every_node_under_the_prefix():
    points = {f"xpump.n{k}": 0.1 * k for k in range(10)}
    lines = held_point.ic_lines(points)
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    words = " ".join(lines).replace(".ic ", "").split()
    assert len(words) == 10
    assert "v(xcore.xpump.n3)=0.3" in words
    assert held_point.ic_lines({"vbn": 1.0}, prefix="") == [".ic v(vbn)=1"]
    with pytest.raises(ValueError):
        held_point.ic_lines({})


def test_force_lines_pull_each_node_onto_its_point_until_release():
    points = {"vbn": 1.0832, "xpump.tr_n": 0.5765, "xpump.vctrl": 1.2}
    lines = held_point.force_lines(points, ramp=0.5e-9, release=2e-9, skip=("xpump.vctrl",))
    assert len(lines) == 2
    tr_n = next(line for line in lines if " xcore.xpump.tr_n 0 " in line)
    # the pull is toward the point, scaled with the ramp, and fades after the release
    assert "(v(xcore.xpump.tr_n) - 0.5765 * min(1, time / 5.0000e-10))" in tr_n
    assert "max(0, min(1, (2.0000e-09 - time) / 100p))" in tr_n
    assert tr_n.split()[3] == "I" and "0.1 *" in tr_n
    assert len({line.split()[0] for line in lines}) == 2


@pytest.mark.parametrize("points, ramp, release", [
    ({}, 0.5e-9, 2e-9),
    ({"vbn": 1.0}, 2e-9, 1e-9),
    ({"vbn": 1.0}, 0.0, 1e-9),
])
def test_force_lines_reject_what_they_cannot_pull(points, ramp, release):
    with pytest.raises(ValueError):
        held_point.force_lines(points, ramp=ramp, release=release)
