"""ref_buf testbench"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import _same_length, _series, _times, power_mw, sample  # noqa: E402
import spice  # noqa: E402

T_REF = 10e-9
T_RING = 1 / 3e9
START = 3e-9           # first reference edge, after the supplies have settled
GATE_LEAD = 100e-12    # both gate pulses after ref_in, about where ref_p crosses
# gate_p less rgate_p in each cycle: coincident, a late ring and an early ring
SKEWS = [0.0, 30e-12, -30e-12]
GATE_EDGE = 40e-12
UNIT = 117.6e-6        # unit tail current from bias_beta at tt
SETTLE = 1e-9          # edge to settled level on the reference


# measurement

def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses level in one direction, by linear interpolation."""
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2) - level
    _same_length(time=t, waveform=v)
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def first_after(times, t0, t1=np.inf):
    """First time in [t0, t1), or None."""
    times = _times("times", times, least=0)
    sel = [x for x in times if t0 <= x < t1]
    return sel[0] if sel else None


def delays(starts, ends, window):
    """Delay from each start to the first end within window after it."""
    starts = _times("start edges", starts)
    out = []
    for t0 in starts:
        t1 = first_after(ends, t0, t0 + window)
        if t1 is None:
            raise ValueError(f"no edge within {window:g} s after the start edge at {t0:g} s")
        out.append(t1 - t0)
    return out


def swing(v):
    v = _series("signal", v)
    return float(np.max(v) - np.min(v))


def transition_times(t, v, edge_times, settle):
    """20 to 80 % time of each edge, between the levels settle before and after it."""
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2)
    _same_length(time=t, waveform=v)
    edge_times = _times("edges", edge_times)
    settle = float(settle)
    if not np.isfinite(settle) or settle <= 0:
        raise ValueError("settle must be a positive time")
    result = []
    for edge in edge_times:
        before, after = sample(t, v, [edge - settle, edge + settle])
        if abs(after - before) <= 0:
            raise ValueError(f"no step across the edge at {edge:g} s")
        inside = (t >= edge - settle) & (t <= edge + settle)
        rising = after > before
        marks = []
        for fraction in (0.2, 0.8):
            level = before + fraction * (after - before)
            found = crossings(t[inside], v[inside], level, rising)
            if found.size != 1:
                raise ValueError(f"the edge at {edge:g} s crosses {fraction:.0%} of its step {found.size} times")
            marks.append(found[0])
        if marks[1] <= marks[0]:
            raise ValueError(f"the edge at {edge:g} s is not monotonic through 20 to 80 %")
        result.append(marks[1] - marks[0])
    return np.array(result)


def pulse_lines(name, node, edges, width, low, high):
    """PWL source of pulses that rise at the given times and last width."""
    points = [f"0 {low}"]
    for edge in edges:
        rise = edge - GATE_EDGE / 2
        fall = edge + width - GATE_EDGE / 2
        points += [f"{rise:.6e} {low}", f"{rise + GATE_EDGE:.6e} {high}",
                   f"{fall:.6e} {high}", f"{fall + GATE_EDGE:.6e} {low}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


# deck

def gate_times():
    """Rising edges of the rgate and gate pulses at their sources."""
    rgate = [START + GATE_LEAD + k * T_REF for k in range(len(SKEWS))]
    gate = [edge + skew for edge, skew in zip(rgate, SKEWS)]
    return rgate, gate


def deck(stop):
    high = spice.corner()["vdd"]
    low = high - 0.35
    rgate, gate = gate_times()
    sources = []
    for name, edges in (("rgate", rgate), ("gate", gate)):
        sources.append(pulse_lines(f"V{name}_p", f"{name}_sp", edges, T_RING, low, high))
        sources.append(pulse_lines(f"V{name}_n", f"{name}_sn", edges, T_RING, high, low))
    sources = "\n".join(sources)
    return f"""* ref_buf bench
{spice.header()}
.include {spice.STDCELL}
{spice.cells(["ref_buf"])}

* start from zero without an operating point, as the sel_gen bench does
Vcc vcc 0 {{vdd}}
Vccl vccl 0 {{vdd}}
Vddl vddl 0 {{vddl}}
Vddlb vddlb 0 {{vddl}}
* ten unit tails standing in for bias_beta
Ibn vccl vbn {10 * UNIT:.6e}
Xbn vbn vbn 0 0 sg13_hv_nmos w=100u l=1u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u

* reference, 100 ps edges behind 250 ohm
Vref ref_s 0 PULSE(0 {{vddl}} {START:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
Xrref ref_s ref_in 0 rppd w=1u l=0.71u m=1 b=0

* both gate pairs, one ring period, behind the 1.5k of a sel_gen driver and its route
{sources}
Xrrg_p rgate_sp rgate_p 0 rppd w=1u l=5.565u m=1 b=0
Xrrg_n rgate_sn rgate_n 0 rppd w=1u l=5.565u m=1 b=0
Xrgt_p gate_sp gate_p 0 rppd w=1u l=5.565u m=1 b=0
Xrgt_n gate_sn gate_n 0 rppd w=1u l=5.565u m=1 b=0
Crg_p rgate_p 0 15f
Crg_n rgate_n 0 15f
Cgt_p gate_p 0 15f
Cgt_n gate_n 0 15f

Xdut ref_in rgate_p rgate_n gate_p gate_n ref_p ref_n ref_cmos ring_cmos vbn vcc vddl 0 ref_buf

* mux and sampler reference pairs, six units each
Xmx_p vccl ref_p mx_e 0 npn13G2 Nx=1
Xmx_n vccl ref_n mx_e 0 npn13G2 Nx=1
Xmx_t mx_e vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u
Xsm_p vccl ref_p sm_e 0 npn13G2 Nx=1
Xsm_n vccl ref_n sm_e 0 npn13G2 Nx=1
Xsm_t sm_e vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* sel_gen reference followers and route
Xsg_p vccl ref_p sg_p 0 npn13G2 Nx=1
Xsg_n vccl ref_n sg_n 0 npn13G2 Nx=1
Xsg_tp sg_p vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xsg_tn sg_n vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Cwref_p ref_p 0 10f
Cwref_n ref_n 0 10f
* PFD flop clocks with their wire
Xfr fr_q fr_qn ref_cmos vddlb vddlb vddlb 0 sg13g2_dfrbp_1
Xfg fg_q fg_qn ring_cmos vddlb vddlb vddlb 0 sg13g2_dfrbp_1
Cwr ref_cmos 0 5f
Cwg ring_cmos 0 5f

.options method=trap
.control
tran 1p {stop:.6e} 0 2p uic
wrdata ref_buf.dat v(ref_in) v(ref_p) v(ref_n) v(rgate_p) v(rgate_n) v(gate_p) v(gate_n) v(ref_cmos) v(ring_cmos) i(Vcc) i(Vddl)
.endc
.end
"""


NAMES = ["ref_in", "ref_p", "ref_n", "rgate_p", "rgate_n", "gate_p", "gate_n", "ref_cmos", "ring_cmos",
         "ivcc", "ivddl"]


def measure(data, vdd, vddl):
    data = np.asarray(data, dtype=float)
    columns = 2 * len(NAMES)
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < 2:
        raise ValueError(f"wrdata of shape {data.shape}, need {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError("wrdata holds NaN or infinite values")
    t = data[:, 0]
    col = {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    settled = START - 1e-9
    late = t > settled
    stop = START + len(SKEWS) * T_REF
    if t[-1] < stop:
        raise ValueError(f"wrdata ends at {t[-1]:g} s, before {stop:g} s")

    def edges(v, level, rising=True):
        return [x for x in crossings(t, v, level, rising) if settled < x < stop]

    # input edges
    ref_in = edges(col["ref_in"], vddl / 2)
    ref_diff = col["ref_p"] - col["ref_n"]
    ref_rise = edges(ref_diff, 0)
    ref_fall = edges(ref_diff, 0, False)
    rgate = edges(col["rgate_p"] - col["rgate_n"], 0)
    gate = edges(col["gate_p"] - col["gate_n"], 0)
    if len(rgate) != len(SKEWS) or len(gate) != len(SKEWS):
        raise ValueError(f"{len(rgate)} rgate and {len(gate)} gate pulses, need {len(SKEWS)} each")

    # converter outputs
    window = 1e-9
    ref_delay = np.array(delays(rgate, edges(col["ref_cmos"], vddl / 2), window))
    ring_delay = np.array(delays(gate, edges(col["ring_cmos"], vddl / 2), window))
    mismatch = ref_delay - ring_delay
    width = {}
    level = {}
    for name in ("ref_cmos", "ring_cmos"):
        rises = edges(col[name], vddl / 2)
        width[name] = np.array(delays(rises, edges(col[name], vddl / 2, False), window))
        level[name] = sample(t, col[name], np.array(rises) + width[name] / 2)

    # reference swing and edges
    single = min(swing(col["ref_p"][late]), swing(col["ref_n"][late]))
    rise = transition_times(t, ref_diff, ref_rise, SETTLE)
    fall = transition_times(t, ref_diff, ref_fall, SETTLE)

    result = {}
    result["ref_cml_swing_mv"] = single * 1e3
    result["ref_cml_high_v"] = float(np.max(col["ref_p"][late]))
    result["ref_rise_20_80_ps"] = float(np.mean(rise)) * 1e12
    result["ref_fall_20_80_ps"] = float(np.mean(fall)) * 1e12
    result["ref_in_to_cml_ps"] = float(np.mean(delays(ref_in, ref_rise, window))) * 1e12
    result["rgate_to_ref_cmos_ps"] = float(np.mean(ref_delay)) * 1e12
    result["gate_to_ring_cmos_ps"] = float(np.mean(ring_delay)) * 1e12
    result["delay_mismatch_ps"] = float(mismatch[np.argmax(np.abs(mismatch))]) * 1e12
    result["ref_cmos_width_ps"] = float(np.min(width["ref_cmos"])) * 1e12
    result["ring_cmos_width_ps"] = float(np.min(width["ring_cmos"])) * 1e12
    result["cmos_pulse_level_v"] = float(min(np.min(level["ref_cmos"]), np.min(level["ring_cmos"])))
    currents = [-col["ivcc"], -col["ivddl"]]
    result["vcc_power_mw"] = power_mw(t, currents[:1], [vdd], START, stop)
    result["vddl_power_mw"] = power_mw(t, currents[1:], [vddl], START, stop)
    result["power_mw"] = result["vcc_power_mw"] + result["vddl_power_mw"]
    return result


def main():
    corner = spice.corner()
    folder = spice.workdir("ref_buf")
    stop = START + len(SKEWS) * T_REF + 0.2e-9
    print(f"ref_buf at {spice.corner_name()}: transient to {stop * 1e9:.1f} ns", flush=True)
    began = time.time()
    spice.run(deck(stop), folder, "ref_buf")
    print(f"ref_buf: transient took {time.time() - began:.0f} s", flush=True)
    result = measure(spice.read_wrdata(folder / "ref_buf.dat"), corner["vdd"], corner["vddl"])
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
