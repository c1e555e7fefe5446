"""Pump drift bench tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402

NS = 1e-9
NA = 1e-9

# numpy's own errors on bad input count as a failure too
FAILS = (ValueError, TypeError, IndexError, ArithmeticError)

NETLIST = """* two cells
.subckt other a vctrl
XM9 vctrl a 0 0 sg13_hv_nmos w=1u l=1u
.ends
.subckt pump up vctrl vss
XM1 vctrl g vss vss sg13_hv_pmos w=1u l=4u ng=1 m=1
XC1 vctrl vss cap_cmim w=31.4e-6 l=31.4e-6 m=1
XM2 vctrl_b vctrl vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM3 a b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
x7 y vctrl vddl vss sg13g2_inv_1
.ends
"""


def wrdata(t, *vectors):
    """wrdata layout: time and value for each vector."""
    return np.column_stack([column for vector in vectors for column in (t, vector)])


# node probes

def test_probe_node_splits_every_device_on_the_node():
    text, devices = pump.probe_node(NETLIST, "pump", "vctrl")
    lines = text.splitlines()
    assert devices == [("xm1", "sg13_hv_pmos"), ("xc1", "cap_cmim"), ("xm2", "sg13_hv_nmos"),
                       ("x7", "sg13g2_inv_1")]
    assert "XM1 vctrl_xm1 g vss vss sg13_hv_pmos w=1u l=4u ng=1 m=1" in lines
    assert "vprobe_xm1 vctrl vctrl_xm1 0" in lines
    assert "XM2 vctrl_b vctrl_xm2 vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "x7 y vctrl_x7 vddl vss sg13g2_inv_1" in lines


def test_probe_node_leaves_other_cells_and_nodes_alone():
    text, _devices = pump.probe_node(NETLIST, "pump", "vctrl")
    lines = text.splitlines()
    for line in ("XM9 vctrl a 0 0 sg13_hv_nmos w=1u l=1u", ".subckt pump up vctrl vss",
                 "XM3 a b vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1"):
        assert line in lines
    assert text.count("vprobe_") == 4


@pytest.mark.parametrize("text, subckt, node", [
    (NETLIST, "pump2", "vctrl"),
    (NETLIST, "pump", "vtune"),
    ("", "pump", "vctrl"),
    (NETLIST.replace("XM1 vctrl g vss vss sg13_hv_pmos w=1u l=4u ng=1 m=1",
                     "XM1 vctrl g vss vss sg13_hv_pmos\n+ w=1u l=4u ng=1 m=1"), "pump", "vctrl"),
])
def test_probe_node_rejects_what_it_cannot_probe(text, subckt, node):
    with pytest.raises(ValueError):
        pump.probe_node(text, subckt, node)


# window means

def test_mean_current_of_a_ramp_on_an_uneven_grid():
    t = np.sort(np.r_[0.0, 10 * NS, np.random.default_rng(1).uniform(0, 10 * NS, 300)])
    current = 100 * NA + 20 * NA * t / NS
    # a linear current averages to its value at the window's middle
    assert pump.mean_current(t, current, 2.5 * NS, 7.25 * NS) == pytest.approx(100 * NA + 20 * NA * 4.875,
                                                                                 rel=1e-9, abs=0)
    assert pump.mean_current(t, -current, 0.0, 10 * NS) == pytest.approx(-200 * NA, rel=1e-9, abs=0)


def test_mean_current_through_a_point_to_point_ring():
    t = np.arange(0, 20 * NS + 1e-15, 50e-12)
    ring = np.where(np.arange(t.size) % 2, 200 * NA, -200 * NA)
    assert pump.mean_current(t, 25 * NA + ring, 5 * NS, 15 * NS) == pytest.approx(25 * NA, rel=0, abs=0.01 * NA)


@pytest.mark.parametrize("t, current, start, stop", [
    ([], [], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 2.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 2.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 3.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 0.5),
])
def test_mean_current_rejects_garbled_input(t, current, start, stop):
    with pytest.raises(FAILS):
        pump.mean_current(t, current, start, stop)


# settling

TAU = 20 * NS


@pytest.mark.parametrize("size", [0.1, -0.1])
def test_settled_at_of_an_exponential(size):
    t = np.arange(0, 400 * NS, 0.1 * NS)
    v = 1.0 + size * np.exp(-t / TAU)
    assert pump.settled_at(t, v, 1e-3) == pytest.approx(TAU * np.log(0.1 / 1e-3), rel=0, abs=0.05 * NS)


def test_settled_at_counts_from_start():
    t = np.arange(0, 400 * NS, 0.1 * NS)
    v = np.where(t < 50 * NS, 2.0, 1.0)
    assert pump.settled_at(t, v, 1e-3) == pytest.approx(50 * NS, rel=0, abs=0.1 * NS)
    assert pump.settled_at(t, v, 1e-3, start=100 * NS) == pytest.approx(100 * NS)


@pytest.mark.parametrize("t, v, tolerance", [
    ([], [], 1e-3),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 1e-3),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 1e-3),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 1e-3),
    ([0.0, 1.0, 2.0], [2.0, 1.0, 1.0], 0.0),
    ([0.0, 1.0, 2.0], [2.0, 1.0, 1.0], -1e-3),
])
def test_settled_at_rejects_garbled_input(t, v, tolerance):
    with pytest.raises(FAILS):
        pump.settled_at(t, v, tolerance)


# drift figures

DEVICES = [("xm80", "sg13_hv_pmos"), ("xc1", "cap_cmim"), ("xm92", "sg13_hv_nmos")]
CAP = 1.5e-12
SOURCE, SINK = 700 * NA, 300 * NA


def drift_data(devices=DEVICES, stop=pump.DRIFT_STOP):
    """vctrl charged by a 700 nA source and a 300 nA sink, and each probed node settling with TAU."""
    t = np.arange(0, stop, 0.5 * NS)
    vctrl = 1.2 + (SOURCE - SINK) / CAP * t
    nodes = [1.0 + 0.1 * np.exp(-t / TAU) for _ in pump.DRIFT_NODES]
    vbn = 1.08 - 0.5 * np.exp(-t / (2 * TAU))
    currents = {"xm80": -SOURCE, "xc1": SOURCE - SINK, "xm92": SINK}
    probes = [np.full(t.size, currents.get(name, 0.0)) for name, _model in devices]
    return wrdata(t, vctrl, vbn, *nodes, *probes)


def test_drift_figures_of_a_steady_imbalance():
    result = pump.measure_drift(drift_data(), DEVICES)
    assert len(result["rows"]) == len(pump.DRIFT_WINDOWS)
    for row in result["rows"]:
        assert row["move"] == pytest.approx((SOURCE - SINK) / CAP * pump.PERIOD, rel=1e-9, abs=0)
        assert row["capacitor"] == pytest.approx(SOURCE - SINK, rel=1e-9, abs=0)
        # currents into vctrl: the source gives, the sink takes
        assert row["devices"] == {"xm80": pytest.approx(SOURCE), "xm92": pytest.approx(-SINK)}
    assert result["charge"] == pytest.approx((SOURCE - SINK) * (pump.DRIFT_STOP - 0.5 * NS - pump.DRIFT_HOLD),
                                             rel=1e-6, abs=0)
    assert result["settle"]["vbn"] == pytest.approx(2 * TAU * np.log(0.5 / 1e-3), rel=0, abs=0.3 * NS)
    assert result["settle"]["tr_n"] == pytest.approx(TAU * np.log(0.1 / 1e-3), rel=0, abs=0.3 * NS)


@pytest.mark.parametrize("data, devices", [
    (drift_data()[:, :-2], DEVICES),
    (drift_data(DEVICES[:1] + DEVICES[2:]), DEVICES[:1] + DEVICES[2:]),
    (drift_data(DEVICES + [("xc2", "cap_cmim")]), DEVICES + [("xc2", "cap_cmim")]),
    (drift_data(stop=400 * NS), DEVICES),
])
def test_drift_figures_reject_missing_or_garbled_data(data, devices):
    with pytest.raises(FAILS):
        pump.measure_drift(data, devices)


def test_drift_figures_reject_a_nan_sample():
    data = drift_data()
    data[300, 1] = np.nan
    with pytest.raises(FAILS):
        pump.measure_drift(data, DEVICES)


# deck

HOLD_NETLIST = NETLIST.replace("x7 y vctrl", "XM5 vctrl lh n6 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1\nx7 y vctrl")


def test_gate_devices_finds_the_hold_gate():
    assert pump.gate_devices(HOLD_NETLIST, "pump", "vctrl", "n6") == ["xm5"]
    assert pump.gate_devices(HOLD_NETLIST, "pump", "vctrl", "g") == ["xm1"]
    with pytest.raises(ValueError):
        pump.gate_devices(NETLIST, "pump", "vctrl", "n6")
    with pytest.raises(ValueError):
        pump.gate_devices(HOLD_NETLIST, "other", "vctrl", "n6")


def test_drift_pump_current_leaves_out_the_hold_gate():
    devices = DEVICES + [("xm128", "sg13_hv_nmos")]
    t = np.arange(0, pump.DRIFT_STOP, 0.5 * NS)
    # the hold gate takes 50 nA back out of the 400 nA that the source and sink leave
    vctrl = 1.2 + (SOURCE - SINK - 50 * NA) / CAP * t
    nodes = [np.full(t.size, 1.0) for _ in pump.DRIFT_NODES]
    currents = {"xm80": -SOURCE, "xc1": SOURCE - SINK - 50 * NA, "xm92": SINK, "xm128": 50 * NA}
    probes = [np.full(t.size, currents[name]) for name, _model in devices]
    data = wrdata(t, vctrl, np.full(t.size, 1.08), *nodes, *probes)
    result = pump.measure_drift(data, devices, ["xm128"])
    for row in result["rows"]:
        assert row["capacitor"] == pytest.approx(SOURCE - SINK - 50 * NA, rel=1e-9, abs=0)
        assert row["pump"] == pytest.approx(SOURCE - SINK, rel=1e-9, abs=0)
    assert result["worst"] == pytest.approx(SOURCE - SINK, rel=1e-9, abs=0)
    # the release's switching charge counts the pump's devices, not the hold gate
    assert result["switched"] == pytest.approx((SOURCE - SINK) * pump.DRIFT_SWITCHING, rel=1e-6, abs=0)
    assert pump.measure_drift(data, devices)["worst"] == pytest.approx(SOURCE - SINK - 50 * NA, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        pump.measure_drift(data, devices, ["xm99"])


def test_drift_worst_window_of_either_sign():
    t = np.arange(0, pump.DRIFT_STOP, 0.5 * NS)
    for sign in (1, -1):
        # 30 nA in the 50 ns window alone, 5 nA of the other sign elsewhere
        inside = (t >= 50 * NS) & (t < 60 * NS)
        current = np.where(inside, sign * 30 * NA, -sign * 5 * NA)
        probes = [-current, current, np.zeros(t.size)]
        vctrl = 1.2 + np.cumsum(current) * 0.5 * NS / CAP
        nodes = [np.full(t.size, 1.0) for _ in pump.DRIFT_NODES]
        data = wrdata(t, vctrl, np.full(t.size, 1.08), *nodes, *probes)
        assert pump.measure_drift(data, DEVICES)["worst"] == pytest.approx(sign * 30 * NA, rel=0.05, abs=0)


def test_drift_deck_probes_every_device_it_reads(monkeypatch):
    monkeypatch.setattr(pump.spice, "cells", lambda names: HOLD_NETLIST)
    text, devices, hold_gate = pump.drift_bench(preset=64, hold=100 * NS)
    assert hold_gate == ["xm5"]
    assert "bheld" not in text
    lines = text.splitlines()
    wrdata_line = next(line for line in lines if line.startswith("wrdata "))
    assert len(wrdata_line.split()) - 2 == 2 + len(pump.DRIFT_NODES) + len(devices)
    for name, _model in devices:
        assert f"i(v.xpump.vprobe_{name})" in wrdata_line
        assert f"v(xpump.vctrl_{name})=1.2055" in text
    assert "vloop_hold0 loop_hold0_s 0 pwl(0 {vddl} 1e-07 {vddl} 1.001e-07 0)" in lines
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in lines)


def test_drift_deck_pulls_the_held_point_until_its_release(monkeypatch):
    monkeypatch.setattr(pump.spice, "cells", lambda names: HOLD_NETLIST)
    points = {"vbn": 1.08, "xpump.tr_n": 0.58, "xpump.vctrl": 1.2, "xpump.xc1.1": 1.2}
    text, _devices, _hold_gate = pump.drift_bench(preset=64, points=points)
    pulls = [line for line in text.splitlines() if line.startswith("bheld")]
    assert len(pulls) == 2
    assert any(" vbn 0 " in line and "1.08 *" in line for line in pulls)
    assert all("2.0000e-09 - time" in line for line in pulls)
    with pytest.raises(ValueError):
        pump.drift_bench(preset=64, points=points, hold=1 * NS, release=2 * NS)
