"""ref_buf bench measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ref_buf  # noqa: E402

PS = 1e-12
NS = 1e-9
TAU = 40 * PS
VDD = 2.5
VDDL = 1.2
STOP = ref_buf.START + len(ref_buf.SKEWS) * ref_buf.T_REF + 0.2 * NS

# numpy's own errors on bad input count as a failure too
FAILS = (ValueError, TypeError, IndexError)


def ramps(t, rises, width, ramp, low, high):
    """Linear-edged pulses centred on the given rises."""
    points = [(t[0], low)]
    for rise in rises:
        points += [(rise - ramp / 2, low), (rise + ramp / 2, high),
                   (rise + width - ramp / 2, high), (rise + width + ramp / 2, low)]
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def rc_steps(t, rises, width, tau):
    """0 to 1 pulses with exponential edges of time constant tau."""
    s = np.zeros_like(t)
    for rise in rises:
        on = t >= rise
        s[on] = 1 - np.exp(-(t[on] - rise) / tau)
        off = t >= rise + width
        s[off] = np.exp(-(t[off] - rise - width) / tau)
    return s


def bench_data(ref_delay=150 * PS, ring_delay=152 * PS, width=380 * PS, swing=0.35, drop=None):
    """Waves as the bench writes them, with known delays, swing and supply currents."""
    t = np.arange(0, STOP, 1 * PS)
    cycles = np.arange(len(ref_buf.SKEWS)) * ref_buf.T_REF
    ref_edges = ref_buf.START + cycles
    ref_in = ramps(t, ref_edges, ref_buf.T_REF / 2, 100 * PS, 0.0, VDDL)
    s = rc_steps(t, ref_edges + 80 * PS, ref_buf.T_REF / 2, TAU)
    ref_p = VDD - swing * (1 - s)
    ref_n = VDD - swing * s
    rgate, gate = (np.array(edges) for edges in ref_buf.gate_times())
    half = 0.175
    rgate_p = ramps(t, rgate, ref_buf.T_RING, 40 * PS, VDD - half, VDD)
    rgate_n = ramps(t, rgate, ref_buf.T_RING, 40 * PS, VDD, VDD - half)
    gate_p = ramps(t, gate, ref_buf.T_RING, 40 * PS, VDD - half, VDD)
    gate_n = ramps(t, gate, ref_buf.T_RING, 40 * PS, VDD, VDD - half)
    ring_rises = gate + ring_delay
    if drop is not None:
        ring_rises = np.delete(ring_rises, drop)
    ref_cmos = ramps(t, rgate + ref_delay, width, 20 * PS, 0.0, VDDL)
    ring_cmos = ramps(t, ring_rises, width, 20 * PS, 0.0, VDDL)
    ivcc = np.full(t.size, -0.5e-3)
    ivddl = np.full(t.size, -0.2e-3)
    vectors = [ref_in, ref_p, ref_n, rgate_p, rgate_n, gate_p, gate_n, ref_cmos, ring_cmos, ivcc, ivddl]
    return np.column_stack([column for vector in vectors for column in (t, vector)])


# whole measurement

def test_measure_known_answers():
    result = ref_buf.measure(bench_data(), VDD, VDDL)
    assert result["rgate_to_ref_cmos_ps"] == pytest.approx(150, abs=0.1)
    assert result["gate_to_ring_cmos_ps"] == pytest.approx(152, abs=0.1)
    assert result["delay_mismatch_ps"] == pytest.approx(-2, abs=0.1)
    assert result["ref_cmos_width_ps"] == pytest.approx(380, abs=0.5)
    assert result["ring_cmos_width_ps"] == pytest.approx(380, abs=0.5)
    assert result["cmos_pulse_level_v"] == pytest.approx(VDDL, abs=1e-6)
    assert result["ref_cml_swing_mv"] == pytest.approx(350, abs=1)
    assert result["ref_cml_high_v"] == pytest.approx(VDD, abs=1e-6)
    assert result["ref_rise_20_80_ps"] == pytest.approx(TAU * np.log(4) / PS, abs=0.5)
    assert result["ref_fall_20_80_ps"] == pytest.approx(TAU * np.log(4) / PS, abs=0.5)
    assert result["ref_in_to_cml_ps"] == pytest.approx(80 + TAU * np.log(2) / PS, abs=0.5)
    assert result["vcc_power_mw"] == pytest.approx(1.25, rel=1e-3)
    assert result["vddl_power_mw"] == pytest.approx(0.24, rel=1e-3)
    assert result["power_mw"] == pytest.approx(1.49, rel=1e-3)


def test_mismatch_has_its_sign():
    result = ref_buf.measure(bench_data(ref_delay=155 * PS, ring_delay=150 * PS), VDD, VDDL)
    assert result["delay_mismatch_ps"] == pytest.approx(5, abs=0.1)


def test_inverted_output_raises():
    data = bench_data()
    data[:, 15] = VDDL - data[:, 15]
    with pytest.raises(ValueError):
        ref_buf.measure(data, VDD, VDDL)


def test_missing_ring_pulse_raises():
    with pytest.raises(ValueError):
        ref_buf.measure(bench_data(drop=1), VDD, VDDL)


@pytest.mark.parametrize("garble", ["columns", "nan", "short", "early"])
def test_measure_rejects_garbled_data(garble):
    data = bench_data()
    if garble == "columns":
        data = data[:, :-2]
    elif garble == "nan":
        data[5000, 3] = np.nan
    elif garble == "short":
        data = data[:1]
    else:
        data = data[data[:, 0] < 20 * NS]
    with pytest.raises(FAILS):
        ref_buf.measure(data, VDD, VDDL)


# transition times

def test_transition_of_a_linear_ramp():
    t = np.arange(0, 4 * NS, 1 * PS)
    v = np.interp(t, [0, 1 * NS, 1.1 * NS, 3 * NS, 3.1 * NS], [0, 0, 1, 1, 0])
    assert ref_buf.transition_times(t, v, [1.05 * NS], 0.5 * NS) == pytest.approx([60 * PS], abs=0.01 * PS)
    assert ref_buf.transition_times(t, v, [3.05 * NS], 0.5 * NS) == pytest.approx([60 * PS], abs=0.01 * PS)


def test_transition_of_an_rc_edge():
    t = np.arange(0, 4 * NS, 0.5 * PS)
    v = 0.7 * rc_steps(t, [1 * NS], 2 * NS, TAU) - 0.35
    edges = ref_buf.crossings(t, v, 0.0)
    assert ref_buf.transition_times(t, v, edges, 1 * NS) == pytest.approx([TAU * np.log(4)], abs=0.2 * PS)


@pytest.mark.parametrize("v, edges", [
    (np.zeros(4000), [1e-9]),
    (np.linspace(0, 1, 4000), []),
    (np.interp(np.arange(4000) * 1e-12, [0, 1e-9, 1.02e-9, 1.04e-9, 1.1e-9], [0, 0, 0.9, 0.1, 1]), [1.01e-9]),
])
def test_transition_rejects_edges_without_a_clean_step(v, edges):
    t = np.arange(4000) * 1e-12
    with pytest.raises(FAILS):
        ref_buf.transition_times(t, v, edges, 0.5e-9)


# delays

def test_delays_take_the_first_edge_in_the_window():
    starts = [1 * NS, 2 * NS]
    ends = [0.9 * NS, 1.15 * NS, 1.3 * NS, 2.15 * NS]
    assert ref_buf.delays(starts, ends, 0.5 * NS) == pytest.approx([150 * PS, 150 * PS], abs=1e-6 * PS)


def test_delays_raise_on_a_missing_edge():
    with pytest.raises(ValueError):
        ref_buf.delays([1 * NS, 2 * NS], [1.15 * NS, 2.9 * NS], 0.5 * NS)
