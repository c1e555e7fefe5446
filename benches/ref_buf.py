"""ref_buf testbench"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import _same_length, _series, _times  # noqa: E402
import spice  # noqa: E402

T_REF = 10e-9
T_RING = 1 / 3e9
CYCLES = 2
START = 3e-9           # first reference edge, after the supplies have settled
GATE_LEAD = 100e-12    # gate edge after ref_in, about where ref_p crosses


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


# deck

def deck(stop):
    gate_at = START + GATE_LEAD
    high = spice.corner()["vdd"]
    low = high - 0.3
    return f"""* ref_buf bench
{spice.header()}
.include {spice.STDCELL}
{spice.cells(["ref_buf"])}

* start from zero without an operating point, as the sel_gen bench does
Vcc vcc 0 {{vdd}}
Vccl vccl 0 {{vdd}}
Vddl vddl 0 {{vddl}}
Vddlb vddlb 0 {{vddl}}
* unit bias standing in for bias_beta
Ibn vccl vbn 1m
Xbn vbn vbn 0 0 sg13_hv_nmos w=100u l=1u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u

* reference, 100 ps edges behind 250 ohm
Vref ref_s 0 PULSE(0 {{vddl}} {START:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})
Xrref ref_s ref_in 0 rppd w=1u l=0.71u m=1 b=0

* PFD gate, one ring period, behind the 1.5k of the sel_gen gate driver
Vgt_p gtp_s 0 PULSE({low} {high} {gate_at:.6e} 40p 40p {T_RING - 40e-12:.6e} {T_REF:.6e})
Vgt_n gtn_s 0 PULSE({high} {low} {gate_at:.6e} 40p 40p {T_RING - 40e-12:.6e} {T_REF:.6e})
Xrgt_p gtp_s gate_p 0 rppd w=1u l=5.565u m=1 b=0
Xrgt_n gtn_s gate_n 0 rppd w=1u l=5.565u m=1 b=0
* gate route, drawn in sel_gen
Cgt_p gate_p 0 15f
Cgt_n gate_n 0 15f

Xdut ref_in gate_p gate_n ref_p ref_n ref_cmos ring_cmos vbn vcc vddl 0 ref_buf

* mux and sampler reference pairs, six units each
Xmx_p vccl ref_p mx_e 0 npn13G2 Nx=1
Xmx_n vccl ref_n mx_e 0 npn13G2 Nx=1
Xmx_t mx_e vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u
Xsm_p vccl ref_p sm_e 0 npn13G2 Nx=1
Xsm_n vccl ref_n sm_e 0 npn13G2 Nx=1
Xsm_t sm_e vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* sel_gen reference followers
Xsg_p vccl ref_p sg_p 0 npn13G2 Nx=1
Xsg_n vccl ref_n sg_n 0 npn13G2 Nx=1
Xsg_tp sg_p vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xsg_tn sg_n vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PFD flop clocks with their wire
Xfr fr_q fr_qn ref_cmos vddlb vddlb vddlb 0 sg13g2_dfrbp_1
Xfg fg_q fg_qn ring_cmos vddlb vddlb vddlb 0 sg13g2_dfrbp_1
Cwr ref_cmos 0 5f
Cwg ring_cmos 0 5f

.options method=trap
.control
tran 2p {stop:.6e} 0 5p uic
wrdata ref_buf.dat v(ref_in) v(ref_p) v(ref_n) v(gate_p) v(gate_n) v(ref_cmos) v(ring_cmos) i(Vcc) i(Vddl)
.endc
.end
"""


def measure(data, vddl):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 18 or data.shape[0] < 2:
        raise ValueError(f"wrdata of shape {data.shape}, need 18 columns")
    if not np.all(np.isfinite(data)):
        raise ValueError("wrdata holds NaN or infinite values")
    t = data[:, 0]
    names = ["ref_in", "ref_p", "ref_n", "gate_p", "gate_n", "ref_cmos", "ring_cmos", "ivcc", "ivddl"]
    col = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    settled = START - 1e-9
    late = t > settled

    def edges(v, level, rising=True):
        return [x for x in crossings(t, v, level, rising) if x > settled]

    ref_in = edges(col["ref_in"], vddl / 2)
    ref_cml = edges(col["ref_p"] - col["ref_n"], 0)
    gate = edges(col["gate_p"] - col["gate_n"], 0)
    ref_cmos = edges(col["ref_cmos"], vddl / 2)
    ring_cmos = edges(col["ring_cmos"], vddl / 2)
    ring_cmos_fall = edges(col["ring_cmos"], vddl / 2, False)
    window = 2e-9
    result = {}
    result["ref_cml_swing_mv"] = min(swing(col["ref_p"][late]), swing(col["ref_n"][late])) * 1e3
    result["ref_cml_high_v"] = float(np.max(col["ref_p"][late]))
    result["ref_to_cml_delay_ps"] = np.mean(delays(ref_in, ref_cml, window)) * 1e12
    result["ref_in_to_ref_cmos_ps"] = np.mean(delays(ref_in, ref_cmos, window)) * 1e12
    result["ref_cml_to_ref_cmos_ps"] = np.mean(delays(ref_cml, ref_cmos, window)) * 1e12
    result["gate_to_ring_cmos_ps"] = np.mean(delays(gate, ring_cmos, window)) * 1e12
    result["static_offset_ps"] = result["ref_cml_to_ref_cmos_ps"] - result["gate_to_ring_cmos_ps"]
    result["ring_cmos_width_ps"] = np.mean(delays(ring_cmos, ring_cmos_fall, window)) * 1e12
    result["vcc_current_ma"] = -float(np.mean(col["ivcc"][late])) * 1e3
    result["vddl_current_ma"] = -float(np.mean(col["ivddl"][late])) * 1e3
    return result


def main():
    folder = spice.workdir("ref_buf")
    stop = START + CYCLES * T_REF
    print(f"ref_buf at {spice.corner_name()}: transient to {stop * 1e9:.1f} ns", flush=True)
    began = time.time()
    spice.run(deck(stop), folder, "ref_buf")
    print(f"transient took {time.time() - began:.0f} s", flush=True)
    result = measure(spice.read_wrdata(folder / "ref_buf.dat"), spice.corner()["vddl"])
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
