"""Power bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402

CORE = """* core
.subckt nipsy_core a b vcc vddl vss
xbias vbn vcc vss bias_beta
xsel pulse a b
+ sel_p vbn vcc vddl vss sel_gen
xpfd a b up dn vddl vss pfd
xw_vbn vbn vss cparasitic C=40f
.ends nipsy_core
"""


# metering the core

def test_each_supply_of_each_block_gets_a_meter():
    text, meters = power.metered_core(CORE)
    assert meters == [
        ("xbias", "vcc", "vm_vcc_xbias"),
        ("xsel", "vcc", "vm_vcc_xsel"),
        ("xsel", "vddl", "vm_vddl_xsel"),
        ("xpfd", "vddl", "vm_vddl_xpfd"),
    ]
    assert "vm_vcc_xsel vcc vcc_xsel 0" in text
    assert "xsel pulse a b sel_p vbn vcc_xsel vddl_xsel vss sel_gen" in text


def test_wire_loads_and_ports_stay_on_the_supplies():
    text, _meters = power.metered_core(CORE)
    assert "xw_vbn vbn vss cparasitic C=40f" in text
    assert ".subckt nipsy_core a b vcc vddl vss" in text


def test_a_core_without_blocks_fails():
    with pytest.raises(ValueError):
        power.metered_core("* empty\n.subckt nipsy_core a\n.ends\n")


# power from the meters

def waveform():
    t = np.linspace(0, 10e-9, 101)
    return t


def test_known_currents_give_known_power():
    t = waveform()
    meters = [("xsel", "vcc", "m1"), ("xsel", "vddl", "m2"), ("xpfd", "vddl", "m3")]
    columns = [np.full(t.size, 2e-3), np.full(t.size, 1e-3), np.full(t.size, 0.5e-3)]
    blocks = power.block_power(t, columns, meters, 2.5, 1.2, 1e-9, 9e-9)
    assert blocks["xsel"] == pytest.approx(5.0 + 1.2, abs=1e-6)
    assert blocks["xpfd"] == pytest.approx(0.6, abs=1e-6)


def test_each_supply_takes_its_own_voltage():
    t = waveform()
    meters = [("xout", "vcc", "m1"), ("xref", "vddl", "m2")]
    columns = [np.full(t.size, 1e-3), np.full(t.size, 1e-3)]
    blocks = power.block_power(t, columns, meters, 2.5, 1.2, 1e-9, 9e-9)
    assert blocks["xout"] == pytest.approx(2.5, abs=1e-6)
    assert blocks["xref"] == pytest.approx(1.2, abs=1e-6)


def test_a_window_outside_the_run_fails():
    t = waveform()
    with pytest.raises(ValueError):
        power.block_power(t, [np.ones(t.size)], [("x", "vcc", "m")], 2.5, 1.2, 5e-9, 20e-9)


def test_a_garbled_current_fails():
    t = waveform()
    current = np.ones(t.size)
    current[4] = np.nan
    with pytest.raises(ValueError):
        power.block_power(t, [current], [("x", "vcc", "m")], 2.5, 1.2, 1e-9, 9e-9)
