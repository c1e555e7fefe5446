"""sel_gen testbench"""

import argparse
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import _same_length, _series, _times, sample  # noqa: E402
import spice  # noqa: E402

F_REF = 100e6
F_CLK = 3e9
T = 1 / F_CLK
TAP_DELAY = 32e-12                # tap_buf's delay from stage 3 to clk_p
DIV_DROP = 0.85                   # ilfd output high below vcc, 350 mV swing
CYCLE = 12 * T                    # one counter cycle in this bench (4 divided periods)
START = 2e-9                      # first divided edge after the chain has settled
CMOS_DELAY = 250e-12              # counter clock to pulse
DIV_PHASE = 100e-12               # div_p rising after a clk_p rising edge
RETIME_SETTLE = 100e-12           # retimed pulse settled after div_p, with setup
REF_LATE = 22e-12                 # centres the sweep on the span that in_window reads, 30 ps past the window centre
PFD_RESET = 400e-12               # reset overlap that arm must outlast
SWEEP = [-110e-12, -95e-12, -80e-12, -65e-12, -50e-12, 50e-12, 65e-12, 80e-12, 95e-12, 110e-12]

# delay code, suppress, and the reference edge from the expected window centre, per counter cycle
PLAN = [
    dict(delay=0, suppress=0, ref=0.0),
    dict(delay=1, suppress=0, ref=T / 2),
    dict(delay=2, suppress=0, ref=0.0),
    dict(delay=0, suppress=1, ref=0.0),
] + [dict(delay=0, suppress=0, ref=offset) for offset in SWEEP]
SUPPRESSED = 3


def set_ratio(ratio):
    """Ring period and the bench's counter cycle for one division ratio."""
    global F_CLK, T, CYCLE
    F_CLK = ratio * F_REF
    T = 1 / F_CLK
    CYCLE = 12 * T
    PLAN[1]["ref"] = T / 2

    # widen the sweep, set for N = 30, with the window, which opens half a period before the rejected edge
    first = len(PLAN) - len(SWEEP)
    for k, offset in enumerate(SWEEP):
        PLAN[first + k]["ref"] = offset * 30 / ratio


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


def last_before(times, t1, t0=-np.inf):
    """Last time in [t0, t1), or None."""
    times = _times("times", times, least=0)
    sel = [x for x in times if t0 <= x < t1]
    return sel[-1] if sel else None


def pulses(t, v, t0, t1, level=0.0):
    """(rise, fall) pairs of the differential signal v inside [t0, t1)."""
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    out = []
    for r in rises:
        if t0 <= r < t1:
            f = first_after(falls, r)
            if f is not None:
                out.append((r, f))
    return out


def value_at(t, v, t0):
    return float(sample(t, v, [t0])[0])


def boundaries(points, max_gap=20e-12):
    """Early and late edges of the span read as 1, from (position, bit) points: midpoints
    between neighbouring positions that read differently, or None where no change is seen
    within max_gap."""
    if not points:
        raise ValueError("no sweep points")
    for position, bit in points:
        if bit is None or bit not in (0, 1):
            raise ValueError(f"decision {bit!r} at {position} is not 0 or 1")
    _series("positions", [position for position, _ in points])
    points = sorted(points)
    ones = [k for k, (_, bit) in enumerate(points) if bit]
    if not ones:
        return None, None
    first, last = ones[0], ones[-1]
    if len(ones) != last - first + 1:
        raise ValueError("a 0 lies inside the span read as 1")
    early = late = None
    if first > 0 and points[first][0] - points[first - 1][0] <= max_gap:
        early = (points[first - 1][0] + points[first][0]) / 2
    if last + 1 < len(points) and points[last + 1][0] - points[last][0] <= max_gap:
        late = (points[last][0] + points[last + 1][0]) / 2
    return early, late


# stimulus

def pwl(points):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def step_wave(events, low, high, edge, initial):
    """PWL points for a level signal that changes at the given (time, level) events."""
    pts = [(0.0, high if initial else low)]
    level = initial
    for t, new in events:
        if new != level:
            pts.append((t, high if level else low))
            pts.append((t + edge, high if new else low))
            level = new
    return pts


def cycle_div_edge(i):
    """div_p rising edge that launches the counter pulse of cycle i."""
    return START + i * CYCLE + DIV_PHASE


def expected_gate(i, delay):
    """Clock edge expected to raise the gate: the synchronizing flop takes the retimed pulse
    on the first clock edge after it, and the chain adds 1.5 to 3.5 cycles."""
    retime = cycle_div_edge(i) + 3 * T + RETIME_SETTLE
    first = np.ceil(retime / T) * T
    return first + delay * T + 1.5 * T


def deck(stop, behavioural=False):
    vdd, vddl = spice.corner()["vdd"], spice.corner()["vddl"]
    high, low = vdd, vdd - 0.3
    div_high, div_low = vdd - DIV_DROP, vdd - DIV_DROP - 0.35
    lines = [spice.header(), f".include {spice.STDCELL}"]
    if behavioural:
        lines += [spice.cells(["sel_gen"]), spice.include_spice("behavioural/sel_retime.spice")]
    else:
        lines.append(spice.cells(["sel_gen", "sel_retime"]))
    lines.append("""
* skip the operating point: the chain of symmetric latches has no DC solution that Newton
* finds, and a transient from zero settles within 1 ns
Vcc vcc 0 {vdd}
Vccl vccl 0 {vdd}
Vddl vddl 0 {vddl}
Vddlb vddlb 0 {vddl}
* unit bias standing in for bias_beta, ten units so every tail gate charges at once
Ibn vccl vbn 1m
Xbn vbn vbn 0 0 sg13_hv_nmos w=100u l=1u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
""")
    # clock and divided clock through 500 ohm rppd
    pw = T / 2 - 60e-12
    lines.append(f"Vck_p ckp_s 0 PULSE({low} {high} 0 60p 60p {pw:.6e} {T:.6e})")
    lines.append(f"Vck_n ckn_s 0 PULSE({high} {low} 0 60p 60p {pw:.6e} {T:.6e})")
    lines.append("Xrck_p ckp_s clk_p 0 rppd w=1u l=1.66u m=1 b=0")
    lines.append("Xrck_n ckn_s clk_n 0 rppd w=1u l=1.66u m=1 b=0")
    # ring_p is stage 3's n3n and clk_p is tap_buf on n3p, so the ring leads the inverted clock
    lead = T / 2 - TAP_DELAY
    lines.append(f"Vrg_p rgp_s 0 PULSE({low} {high} {lead:.6e} 60p 60p {pw:.6e} {T:.6e})")
    lines.append(f"Vrg_n rgn_s 0 PULSE({high} {low} {lead:.6e} 60p 60p {pw:.6e} {T:.6e})")
    lines.append("Xrrg_p rgp_s ring_p 0 rppd w=1u l=1.66u m=1 b=0")
    lines.append("Xrrg_n rgn_s ring_n 0 rppd w=1u l=1.66u m=1 b=0")
    td = START + DIV_PHASE - 3 * T * np.floor((START + DIV_PHASE) / (3 * T))
    div_pw = 1.5 * T - 100e-12
    lines.append(f"Vdv_p dvp_s 0 PULSE({div_low} {div_high} {td:.6e} 100p 100p {div_pw:.6e} {3 * T:.6e})")
    lines.append(f"Vdv_n dvn_s 0 PULSE({div_high} {div_low} {td:.6e} 100p 100p {div_pw:.6e} {3 * T:.6e})")
    lines.append("Xrdv_p dvp_s div_p 0 rppd w=1u l=1.66u m=1 b=0")
    lines.append("Xrdv_n dvn_s div_n 0 rppd w=1u l=1.66u m=1 b=0")

    # counter pulse, codes and suppress through kit buffers
    pulse_events, d0_events, d1_events, sup_events, ref_points = [], [], [], [], []
    for i, step in enumerate(PLAN):
        t0 = cycle_div_edge(i) + CMOS_DELAY
        pulse_events += [(t0, 1), (t0 + 3 * T, 0)]
        t_code = cycle_div_edge(i) - T          # chain of the cycle before is idle by then
        d0_events.append((t_code, step["delay"] & 1))
        d1_events.append((t_code, step["delay"] >> 1 & 1))
        sup_events.append((t_code, step["suppress"]))
        t_ref = expected_gate(i, step["delay"]) + REF_LATE + step["ref"]
        ref_points += [(t_ref, 1), (t_ref + CYCLE / 2, 0)]
    for name, events in (("pulse", pulse_events), ("delay0", d0_events), ("delay1", d1_events),
                         ("suppress", sup_events)):
        lines.append(f"V{name} {name}_s 0 PWL({pwl(step_wave(events, 0, vddl, 100e-12, 0))})")
        lines.append(f"Xb{name} {name} {name}_s vddlb 0 sg13g2_buf_1")
    ref_p = step_wave(ref_points, low, high, 50e-12, 0)
    ref_n = [(t, high + low - v) for t, v in ref_p]
    lines.append(f"Vrf_p rfp_s 0 PWL({pwl(ref_p)})")
    lines.append(f"Vrf_n rfn_s 0 PWL({pwl(ref_n)})")
    lines.append("Xrrf_p rfp_s ref_p 0 rppd w=1u l=1.66u m=1 b=0")
    lines.append("Xrrf_n rfn_s ref_n 0 rppd w=1u l=1.66u m=1 b=0")

    retime = "sel_retime_beh" if behavioural else "sel_retime"
    lines.append(f"""
Xretime pulse div_p div_n clk_p clk_n delay1 delay0 suppress l4_p l4_n vref l3_p l3_n l5_p arm_p arm_n sup arm
+ vbn vcc vddl 0 {retime}
Xdut ring_p ring_n ref_p ref_n l3_p l3_n l5_p arm_p arm_n sup sel_p sel_n gate_p gate_n
+ rgate_p rgate_n in_window l4_p l4_n vref vbn vcc vddl 0 sel_gen

* mux select pair, six units
Xms_p vccl sel_p ms_e 0 npn13G2 Nx=1
Xms_n vccl sel_n ms_e 0 npn13G2 Nx=1
Xms_t ms_e vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* follower input of the CML-to-CMOS stage in ref_buf
Xgl_p vccl gate_p gl_p 0 npn13G2 Nx=1
Xgl_n vccl gate_n gl_n 0 npn13G2 Nx=1
Xgl_tp gl_p vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xgl_tn gl_n vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* same converter input on the replica gate
Xrl_p vccl rgate_p rl_p 0 npn13G2 Nx=1
Xrl_n vccl rgate_n rl_n 0 npn13G2 Nx=1
Xrl_tp rl_p vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xrl_tn rl_n vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PFD arm input
Xarm arm_q arm vddlb 0 sg13g2_inv_1
* controller flop input
Xiw in_window_q in_window vddlb 0 sg13g2_inv_1
""")
    lines.append(f"""
.options method=trap
.control
tran 2p {stop:.6e} 0 5p uic
wrdata sel_gen.dat v(clk_p) v(clk_n) v(sel_p) v(sel_n) v(gate_p) v(gate_n) v(in_window) i(Vcc) v(ref_p) v(ref_n) i(Vddl)
wrdata sel_gen_ring.dat v(ring_p) v(ring_n) v(rgate_p) v(rgate_n) v(arm)
.endc
.end
""")
    return "\n".join(lines)


def measure(data, vddl):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 22 or data.shape[0] < 2:
        raise ValueError(f"wrdata of shape {data.shape}, need 22 columns")
    if not np.all(np.isfinite(data)):
        raise ValueError("wrdata holds NaN or infinite values")
    t = data[:, 0]
    col = {name: data[:, 2 * k + 1] for k, name in enumerate(
        ["clk_p", "clk_n", "sel_p", "sel_n", "gate_p", "gate_n", "in_window", "ivcc", "ref_p", "ref_n", "ivddl"])}
    clk = col["clk_p"] - col["clk_n"]
    sel = col["sel_p"] - col["sel_n"]
    gate = col["gate_p"] - col["gate_n"]
    ref = col["ref_p"] - col["ref_n"]
    clk_rises = crossings(t, clk, 0, True)
    ref_rises = crossings(t, ref, 0, True)
    result = {}
    per_cycle = []
    for i, step in enumerate(PLAN):
        t0 = cycle_div_edge(i)
        t1 = t0 + CYCLE
        windows = pulses(t, sel, t0, t1)
        gates = pulses(t, gate, t0, t1)
        g = gates[0] if gates else None
        w = windows[0] if windows else None
        edge = None
        if g:
            edge = last_before(clk_rises, g[0] - T / 2, g[0] - 1.5 * T)
        t_ref = first_after(ref_rises, t0, t1)
        if t_ref is None:
            raise ValueError(f"cycle {i} has no reference edge")
        in_window = value_at(t, col["in_window"], t_ref + CYCLE - 100e-12) > vddl / 2
        per_cycle.append(dict(step=step, window=w, gate=g, edge=edge, t_ref=t_ref, in_window=in_window,
                              windows=len(windows), gates=len(gates)))

    # check the edges the figures need
    for i, c in enumerate(per_cycle):
        if i != SUPPRESSED and c["window"] is None:
            raise ValueError(f"cycle {i} has no mux window")
        if i < 3 and c["edge"] is None:
            raise ValueError(f"cycle {i} has no gate or no clock edge before it")

    first = per_cycle[0]
    w, g, a = first["window"], first["gate"], first["edge"]
    result["window_width_ps"] = (w[1] - w[0]) * 1e12
    result["clk_to_window_open_ps"] = (w[0] - a) * 1e12
    result["clk_to_window_close_ps"] = (w[1] - a) * 1e12
    result["clk_to_gate_ps"] = (g[0] - a) * 1e12
    clk_fall = first_after(crossings(t, clk, 0, False), a)
    if clk_fall is None:
        raise ValueError("no clock fall after the cut edge")
    result["clk_fall_to_gate_ps"] = (g[0] - clk_fall) * 1e12
    result["gate_width_ps"] = (g[1] - g[0]) * 1e12
    result["window_centre_to_gate_ps"] = (g[0] - (w[0] + w[1]) / 2) * 1e12
    sup = per_cycle[SUPPRESSED]
    result["suppress_ok"] = int(sup["windows"] == 0 and sup["gates"] == 1)
    result["in_window_inside"] = int(bool(first["in_window"]))
    result["in_window_outside"] = int(bool(per_cycle[1]["in_window"]))
    result["ref_inside_from_centre_ps"] = (first["t_ref"] - (w[0] + w[1]) / 2) * 1e12
    w1 = per_cycle[1]["window"]
    result["ref_outside_from_centre_ps"] = (per_cycle[1]["t_ref"] - (w1[0] + w1[1]) / 2) * 1e12
    result["in_window_suppressed"] = int(bool(sup["in_window"]))
    sweep = []
    for c in per_cycle[len(PLAN) - len(SWEEP):]:
        w = c["window"]
        sweep.append((c["t_ref"] - (w[0] + w[1]) / 2, c["in_window"]))
    early, late = boundaries(sweep)
    if early is None or late is None:
        raise ValueError("the in_window sweep does not show both ends of the span")
    half = result["window_width_ps"] / 2e12
    result["in_window_open_offset_ps"] = (early + half) * 1e12
    result["in_window_close_offset_ps"] = (late - half) * 1e12
    gate_times = [c["gate"][0] - cycle_div_edge(i) for i, c in enumerate(per_cycle[:3])]
    result["delay_step_1_ps"] = (gate_times[1] - gate_times[0]) * 1e12
    result["delay_step_2_ps"] = (gate_times[2] - gate_times[1]) * 1e12
    window_times = [c["window"][0] - cycle_div_edge(i) for i, c in enumerate(per_cycle[:3])]
    result["window_step_1_ps"] = (window_times[1] - window_times[0]) * 1e12
    result["window_step_2_ps"] = (window_times[2] - window_times[1]) * 1e12
    # levels and supplies over the plan only, not the cycle run past it
    settled = (t > START) & (t < START + len(PLAN) * CYCLE + 1e-12)
    result["sel_high_v"] = float(np.max(col["sel_p"][settled]))
    result["sel_swing_mv"] = float(np.max(col["sel_p"][settled]) - np.min(col["sel_p"][settled])) * 1e3
    result["vcc_current_ma"] = -float(np.mean(col["ivcc"][settled])) * 1e3
    result["vddl_current_ma"] = -float(np.mean(col["ivddl"][settled])) * 1e3
    return result


def ring_timing(data, ring_data, vddl):
    """Window, gate and arm against the ring edge that clocks the gate latch, per delay code,
    and the replica gate against its reference edge."""
    data = np.asarray(data, dtype=float)
    ring_data = np.asarray(ring_data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 22 or ring_data.ndim != 2 or ring_data.shape[1] != 10:
        raise ValueError("wrdata of the wrong shape")
    if data.shape[0] != ring_data.shape[0] or not np.all(np.isfinite(ring_data)):
        raise ValueError("ring wrdata does not match the main wrdata")
    t = data[:, 0]
    sel = data[:, 5] - data[:, 7]
    gate = data[:, 9] - data[:, 11]
    ref = data[:, 17] - data[:, 19]
    ring = ring_data[:, 1] - ring_data[:, 3]
    rgate = ring_data[:, 5] - ring_data[:, 7]
    arm = ring_data[:, 9]
    ring_rises = crossings(t, ring, 0, True)
    ref_rises = crossings(t, ref, 0, True)
    arm_rises = crossings(t, arm, vddl / 2, True)
    arm_falls = crossings(t, arm, vddl / 2, False)
    settled = t > START
    swing = (np.max(sel[settled]) - np.min(sel[settled])) / 2
    sel_rise_20 = crossings(t, sel, -0.6 * swing, True)
    sel_rise_80 = crossings(t, sel, 0.6 * swing, True)
    result = {}

    # each delay code
    for i in range(3):
        t0 = cycle_div_edge(i)
        windows = pulses(t, sel, t0, t0 + CYCLE)
        gates = pulses(t, gate, t0, t0 + CYCLE)
        if not windows or not gates:
            raise ValueError(f"cycle {i} has no window or no gate")
        w, g = windows[0], gates[0]
        edge = last_before(ring_rises, g[0], g[0] - T)
        rise = last_before(arm_rises, edge, t0)
        fall = first_after(arm_falls, edge, edge + CYCLE / 2)
        if edge is None or rise is None or fall is None:
            raise ValueError(f"cycle {i} lacks its ring edge or an arm edge")
        result[f"window_open_d{i}_ps"] = (w[0] - edge) * 1e12
        result[f"window_close_d{i}_ps"] = (w[1] - edge) * 1e12
        result[f"gate_rise_d{i}_ps"] = (g[0] - edge) * 1e12
        result[f"gate_width_d{i}_ps"] = (g[1] - g[0]) * 1e12
        result[f"arm_lead_margin_d{i}_ps"] = (edge - rise - T) * 1e12
        result[f"arm_lag_margin_d{i}_ps"] = (fall - edge - PFD_RESET - T) * 1e12
        if i == 0:
            early = last_before(sel_rise_20, w[0], w[0] - T / 2)
            late = first_after(sel_rise_80, w[0], w[0] + T / 2)
            if early is None or late is None:
                raise ValueError("no 20 % or 80 % crossing around the window's open")
            result["window_rise_20_80_ps"] = (late - early) * 1e12

        # time the replica after start-up has cleared it
        if i == 2:
            t_ref = first_after(ref_rises, t0, t0 + CYCLE)
            replica = pulses(t, rgate, t0, t0 + CYCLE)
            if t_ref is None or not replica:
                raise ValueError("cycle 2 has no reference edge or no replica gate")
            result["rgate_rise_ps"] = (replica[0][0] - t_ref) * 1e12
            result["rgate_less_gate_ps"] = result["rgate_rise_ps"] - result["gate_rise_d2_ps"]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=30, choices=(24, 27, 30))
    parser.add_argument("--behavioural-retime", action="store_true",
                        help="run sel_retime as the behavioural model of the settling run")
    args = parser.parse_args()
    set_ratio(args.ratio)
    suffix = "_beh" if args.behavioural_retime else ""
    folder = spice.workdir(f"sel_gen_n{args.ratio}{suffix}")
    # run one cycle past the plan
    # in_window is read a counter cycle after each reference edge, so the last swept cycle's read
    # needs that much more waveform.
    stop = START + (len(PLAN) + 1) * CYCLE
    retime = "behavioural" if args.behavioural_retime else "transistor"
    print(f"sel_gen at {spice.corner_name()}, N = {args.ratio}, {retime} sel_retime: "
          f"transient to {stop * 1e9:.1f} ns", flush=True)
    began = time.time()
    text = spice.run(deck(stop, args.behavioural_retime), folder, "sel_gen")
    steps = re.search(r"No\. of Data Rows\s*:\s*(\d+)", text)
    print(f"transient took {time.time() - began:.0f} s, {steps.group(1) if steps else 'unknown'} steps", flush=True)
    data = spice.read_wrdata(folder / "sel_gen.dat")
    timing = ring_timing(data, spice.read_wrdata(folder / "sel_gen_ring.dat"), spice.corner()["vddl"])
    for name, value in timing.items():
        print(f"{name} = {value:.4g}")
    result = measure(data, spice.corner()["vddl"])
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")



if __name__ == "__main__":
    main()
