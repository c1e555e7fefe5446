#!/usr/bin/env python3
"""NIPSY closed loop on transistors"""

import argparse
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_search  # noqa: E402
import held_point  # noqa: E402
import logic  # noqa: E402
import loop_sequence  # noqa: E402
import measure  # noqa: E402
import replacement  # noqa: E402
import ring  # noqa: E402
import searches  # noqa: E402
import settling_fit  # noqa: E402
import spice  # noqa: E402

CELLS = [
    "bias_beta", "osc_tail", "osc_mux", "osc_stage", "osc_bank",
    "tap_buf", "ilfd", "ilfd_bank", "cml2cmos", "tspc_div", "sel_gen", "sel_retime",
    "ref_buf", "pfd", "pump", "sampler", "out_buf",
]
LEVELS = ["osc_ring.spice", "divider.spice", "nipsy_core.spice"]

N = 30
RATIOS = {24: 0, 27: 1, 30: 2}
T_REF = 10e-9
T_MAX = 6.67e-12        # 50 steps a 3 GHz cycle
FIRST_STEP = 1e-12      # the ss transient stops at its first time point with a 6.67 ps first step
RAMP = 0.5e-9           # supply ramp at power-up
WARMUP = 160e-9          # bias, pump filters, ring and divider settle with the pump held
PROBE = 20e-9           # about this long before the end of the warm-up, a reference pulse times the reference path
PROBE_WIDTH = 5e-9
CYCLES = 42             # reference edges after the pump is released
STEP_EDGE = 17          # first reference edge moved by the phase step
STEP = 20e-12
START_ERROR = 50e-12    # least error a cycle at the start, from the lock point
HELD_SKIP = ("xpump.xc1.1",)  # the loop capacitor's plate, which the deck starts at its own vctrl
HELD_RELEASE = 2e-9     # bias and pump let go of their held point
MODEL_CASE = "step_20ps"
HELD_TAIL = 8           # last edges whose mean is a run's held error in the step comparison
MODEL_LINE = re.compile(r"^model_error_ps\b.*$", re.M)
MODEL_VALUE = re.compile(r"^model_error_ps (\d+) = (\S+)$")
MODEL_GAIN = re.compile(r"^model_loop_gain = (\S+)$", re.M)
PUMP_PARAM = re.compile(r"^\s*localparam\s+real\s+PUMP_V_PER_PS\s*=\s*([^;]+);", re.M)

# Stored codes a calibration would have left, per corner, for the benches that start from
# them. This bench searches its own band and preset.
PRESETS = {
    "tt": dict(band=7, preset=89, trim=0, strim=32, delay=0),
    "ss": dict(band=8, preset=64, trim=0, strim=32, delay=0),
    "ff": dict(band=8, preset=64, trim=0, strim=32, delay=0),
}

LADDER_ZERO = searches.LADDER_ZERO
LADDER_STEP = searches.LADDER_STEP

CODE_PORTS = (
    [f"band{i}" for i in (3, 2, 1, 0)]
    + [f"trim{i}" for i in (5, 4, 3, 2, 1, 0)]
    + [f"strim{i}" for i in (5, 4, 3, 2, 1, 0)]
    + [f"preset{i}" for i in (6, 5, 4, 3, 2, 1, 0)]
    + ["ratio1", "ratio0", "swallow", "delay1", "delay0", "suppress", "loop_hold", "div_reset"]
)
DRIVEN = ("loop_hold", "suppress")
BAND_PORTS = ("band3", "band2", "band1", "band0")
FLAG_PORTS = ["early", "ref_first", "in_window", "above_preset", "pulse"]
PROBES = [
    "v(clk_out_p)", "v(clk_out_n)", "v(xcore.ref_p)", "v(xcore.ref_n)",
    "v(xcore.sel_p)", "v(xcore.sel_n)", "v(xcore.ref_cmos)", "v(xcore.ring_cmos)",
    "v(xcore.vctrl)", "i(vcc)", "i(vddl)", "v(xcore.vbn)", "v(pulse)", "v(xcore.div_cmos)",
    "v(xcore.up)", "v(xcore.dn)", "v(xcore.arm)", "v(xcore.n3p)", "v(xcore.n3n)",
]


def bits(value, width):
    """Two's complement bits, most significant first."""
    value &= (1 << width) - 1
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


def code_levels(codes):
    levels = {}
    levels.update(zip([f"band{i}" for i in (3, 2, 1, 0)], bits(codes["band"], 4)))
    levels.update(zip([f"trim{i}" for i in (5, 4, 3, 2, 1, 0)], bits(codes["trim"], 6)))
    levels.update(zip([f"strim{i}" for i in (5, 4, 3, 2, 1, 0)], bits(codes["strim"], 6)))
    levels.update(zip([f"preset{i}" for i in (6, 5, 4, 3, 2, 1, 0)], bits(codes["preset"], 7)))
    levels.update(zip(["ratio1", "ratio0"], bits(RATIOS[codes.get("n", N)], 2)))
    levels.update(swallow=0, suppress=0, div_reset=0)
    levels.update(zip(["delay1", "delay0"], bits(codes["delay"], 2)))
    return levels


def suppress_source(c, edge, until=None):
    """Register output that suppresses the replacement at one reference edge.

    It is set half a reference period before the edge, ahead of the counter
    pulse that latches it, and cleared just after the edge. With until, it
    is also held from the start to that time, so that the window stays shut
    while the searches time the ring.
    """
    terms = []
    if until is not None:
        terms.append(f"(time < {until:.6e})")
    if edge is not None:
        start = f"(v(t_first)*1e-9 + {(edge - 0.5) * T_REF:.6e})"
        stop = f"(v(t_first)*1e-9 + {(edge + 0.3) * T_REF:.6e})"
        terms.append(f"(time > {start}) * (time < {stop})")
    if not terms:
        return ["vsuppress suppress_reg 0 0"]
    return [f"bsuppress suppress_reg 0 V = {c['vddl']} * min(1, {' + '.join(terms)})"]


def edge_shift(offsets):
    """Extra delay of the reference edges, as an expression in time.

    Replacement restarts the ring on every reference edge, so edge k lands
    offsets[k] after the ring's own edge when it follows edge k - 1 by one
    reference period, plus the ring's N cycles' excess v(t_drift) ns, plus
    offsets[k]. Each move happens in the high phase before its edge, away
    from both edges of the reference.
    """
    if not offsets:
        return "0"
    tau = "(time - v(t_first)*1e-9)"
    terms = [f"{offsets[0]:.4e}"]
    for k in range(1, len(offsets)):
        terms.append(f"({offsets[k]:.4e} + v(t_drift)*1e-9)*({tau} > {(k - 0.75) * T_REF:.6e})")
    return "(" + " + ".join(terms) + ")"


def reference_source(c, hold=False, offsets=None):
    """Reference pattern with 100 ps edges, starting at v(t_first) ns.

    The start is a DC level so that the run can set it once the window's
    place is known, and move it by the phase step, without starting again.
    """
    x = f"(time - v(t_first)*1e-9 - {edge_shift(offsets)} + 50p)"
    phase = f"({x} - 10n*floor({x}/10n))"
    ramp = f"max(0, min(1, min({phase}/100p, (5n + 100p - {phase})/100p)))"
    probe = (f"max(0, min(1, min((time - v(t_probe)*1e-9 + 50p)/100p, "
             f"(v(t_probe)*1e-9 + {PROBE_WIDTH + 50e-12:.6e} - time)/100p)))")
    release = "1" if hold else "max(0, min(1, (v(t_first)*1e-9 - 1n - time)/100p))"
    return [
        "vt_first t_first 0 1000",
        "vt_probe t_probe 0 1000",
        "vt_drift t_drift 0 0",
        f"bref ref_src 0 V = {c['vddl']} * ((time > v(t_first)*1e-9 - 50p) * {ramp} + {probe})",
        f"bhold loop_hold_reg 0 V = {c['vddl']} * {release}",
    ]


def drift_lines(n, periods=8):
    """Control lines that set v(t_drift) from the ring's period clear of the window.

    The count period of the warm-up holds one edge held back by the window,
    so the ring's period is taken from the edges just before a window,
    which all lie inside the warm-up.
    """
    return [
        "let free_from = window_open - 4.6e-9",
        "meas tran free_first when clock=0 rise=1 td=$&free_from",
        f"meas tran free_last when clock=0 rise={periods + 1} td=$&free_from",
        f"let drift_ns = ({n} * (free_last - free_first) / {periods} - {T_REF:.6e}) * 1e9",
        "echo drift_ns = $&drift_ns",
        "alter vt_drift $&drift_ns",
    ]


def search_sources(c, codes):
    """Band registers and the forced vctrl that the warm-up's searches move.

    vctrl is tied to vpre through 10 mS until the pump is released, so
    the searches time the ring at the vctrl they set, as the controller's
    searches do once the ladder has settled.
    """
    lines = [f"vband{bit}_reg band{bit}_reg 0 {c['vddl'] * ((codes['band'] >> bit) & 1)}" for bit in (3, 2, 1, 0)]
    lines += [f"xreg_band{bit} band{bit} band{bit}_reg vreg 0 sg13g2_buf_1" for bit in (3, 2, 1, 0)]
    lines += [
        f"vpre vpre 0 {codes['vctrl']:.6f}",
        "bforce xcore.vctrl 0 I = 1e-2 * (v(xcore.vctrl) - v(vpre)) * max(0, min(1, (v(t_first)*1e-9 - 1n - time)/100p))",
    ]
    return lines


def deck(stop, codes, folder, suppress_edge=None, hold=False, step=STEP, offsets=None, probes=None, search=None,
         core="nipsy_core", cells=CELLS, hierarchy=LEVELS, warmup=WARMUP, steps=None, force=False, snapshot=None,
         params=(), xspice=False, held=None):
    """The loop deck; search, as dict(target=, start_target=), runs the searches in the warm-up.

    steps lists (edge, shift) reference phase steps, each shift in s from the first edge on; by
    default one step of `step` on STEP_EDGE. force holds vctrl at codes["vctrl"] until the pump is
    released. snapshot, as dict(file=, probes=), writes those vectors once the first reference edge's
    window has closed and prints "snapshot written", so that a second run can be fitted to the warm-up
    while this one goes on. xspice marks a deck with XSPICE devices, for which ngspice would cut trtol
    to 1; the deck sets it to XSPICE_TRTOL's value instead. held, node voltages from held_point, pulls
    bias_beta and the pump onto their held operating point until HELD_RELEASE.
    """
    c = spice.corner()
    n = codes.get("n", N)
    levels = code_levels(codes)
    probes = PROBES if probes is None else probes
    driven = DRIVEN + (BAND_PORTS if search else ())
    steps = [(STEP_EDGE, step)] if steps is None else list(steps)
    lines = [
        f"* NIPSY closed loop, N = {n}",
        spice.header(),
        f".include {spice.STDCELL}",
        spice.cells(cells),
        spice.include_spice(*hierarchy),
        *params,
        "* supplies ramped at power-up",
        f"vcc vcc 0 PWL(0 0 {RAMP:.3e} {c['vdd']})",
        f"vddl vddl 0 PWL(0 0 {RAMP:.3e} {c['vddl']})",
        f"vreg vreg 0 PWL(0 0 {RAMP:.3e} {c['vddl']})",
        "* reference through 50 ohm with 100 ps edges, pump held until 1 ns before it",
        *reference_source(c, hold, offsets),
        "xrsrc ref_src ref_in 0 rppd w=10e-6 l=1.6e-6 m=1 b=0",
        "* register outputs: static codes from kit tie cells, loop_hold through a kit buffer",
        "xtie_high code_high vreg 0 sg13g2_tiehi",
        "xtie_low code_low vreg 0 sg13g2_tielo",
        "xreg_loop_hold loop_hold loop_hold_reg vreg 0 sg13g2_buf_1",
        *suppress_source(c, suppress_edge, core_search.end_time() if search else None),
        "xreg_suppress suppress suppress_reg vreg 0 sg13g2_buf_1",
    ]
    core_ports = [("code_high" if levels[port] else "code_low") if port not in driven else port
                  for port in CODE_PORTS]
    if search:
        lines += ["* band registers and forced vctrl for the searches in the warm-up", *search_sources(c, codes)]
    elif force:
        lines += ["* vctrl forced to the start until the pump is released", *search_sources(c, codes)[-2:]]
    lines += [
        "* core",
        "xcore ref_in clk_out_p clk_out_n " + " ".join(core_ports) + " "
        + " ".join(FLAG_PORTS) + f" vcc vddl 0 {core}",
        "* serializer clock input, 150 fF a side",
        "xcload_p clk_out_p 0 cap_cmim w=10e-6 l=10e-6",
        "xcload_n clk_out_n 0 cap_cmim w=10e-6 l=10e-6",
        "* flag loads",
    ]
    lines += [f"xflag_{port} {port}_seen {port} vreg 0 sg13g2_buf_1" for port in FLAG_PORTS]
    # preset vctrl on the loop capacitor, on both its plates' nodes
    ladder = codes.get("vctrl", LADDER_ZERO + LADDER_STEP * codes["preset"])
    lines += [f".ic v(xcore.vctrl)={ladder:.4f} v(xcore.xpump.xc1.1)={ladder:.4f}"]
    if held:
        lines += ["* bias_beta and the pump pulled onto their held operating point until the release",
                  *held_point.force_lines(held, ramp=RAMP, release=HELD_RELEASE, skip=HELD_SKIP)]
    lines += [
        ".options method=trap",
        ".control",
        *(XSPICE_TRTOL if xspice else []),
        "save " + " ".join(probes),
        f"stop when time > {core_search.SEARCH_START if search else warmup - PROBE - 1e-9:.6e}",
        f"tran {FIRST_STEP:.1e} {stop:.6e} 0 {T_MAX:.4e} uic",
    ]
    if search:
        if core_search.end_time() > warmup - PROBE - 1e-9:
            raise ValueError("the searches run past the warm-up's probe")
        lines += [
            "* band and preset searches on the core's ring",
            *core_search.control_lines(search["target"], search["start_target"], codes["vctrl"], c["vddl"]),
            "if out_of_range = 0",
        ]
        lines += [
            "delete all",
            f"stop when time > {warmup - PROBE - 1e-9:.6e}",
            "resume",
        ]
    lines += [
        "* time the probe 1 ns after a fall of arm, from two falls of the last 25 ns and the count period",
        "* between them, so that it neither meets an arm pulse nor leaves the replica latch set; a probe",
        "* that overlapped arm held ref_cmos high into the first comparison",
        f"meas tran arm_fall1 when v(xcore.arm)={c['vddl'] / 2:.4f} fall=1 td={warmup - PROBE - 26e-9:.6e}",
        f"meas tran arm_fall2 when v(xcore.arm)={c['vddl'] / 2:.4f} fall=2 td={warmup - PROBE - 26e-9:.6e}",
        "let arm_period = arm_fall2 - arm_fall1",
        f"let probe_at = arm_fall2 + 1e-9 + arm_period * (1 + floor(({warmup - PROBE - 0.8e-9:.6e} - arm_fall2 - 1e-9) / arm_period))",
        "let probe_ns = probe_at * 1e9",
        "echo probe_ns = $&probe_ns",
        "alter vt_probe $&probe_ns",
        "delete all",
        f"stop when time > {warmup:.6e}",
        "resume",

        "* place the first reference edge on a window centre, one count cycle ahead",
        "let window = v(xcore.sel_p) - v(xcore.sel_n)",
        "let clock = v(clk_out_p) - v(clk_out_n)",
        f"meas tran window_open when window=0 rise=1 td={warmup - 12e-9:.6e}",
        "meas tran window_close when window=0 fall=1 td=$&window_open",
        f"meas tran clock_first when clock=0 rise=1 td={warmup - 12e-9:.6e}",
        f"meas tran clock_last when clock=0 rise={n + 1} td={warmup - 12e-9:.6e}",
        "let count_period = clock_last - clock_first",
        "let centre = (window_open + window_close) / 2",
        "let reference = v(xcore.ref_p) - v(xcore.ref_n)",
        "let probe_td = probe_at - 1e-9",
        "meas tran probe_mux when reference=0 rise=1 td=$&probe_td",
        "let path = probe_mux - probe_at",
        "let path_ps = path * 1e12",
        "echo reference_path_ps = $&path_ps",
        f"let first = centre - path + count_period * (1 + floor(({warmup + 1.5e-9:.6e} - centre) / count_period))",
        "let first_ns = first * 1e9",
        "echo first_edge_ns = $&first_ns",
        "let count_period_ns = count_period * 1e9",
        "echo count_period_ns = $&count_period_ns",
        "alter vt_first $&first_ns",
        *(drift_lines(n) if offsets else []),
        "delete all",
    ]
    if snapshot:
        lines += [
            "* write the warm-up and the first window, which the settling run's fit reads",
            f"let snapshot_at = first + {SNAPSHOT_AFTER:.4e}",
            "stop when time > $&snapshot_at",
            "resume",
            f"wrdata {snapshot['file']} " + " ".join(snapshot["probes"]),
            "echo snapshot written",
            "delete all",
        ]

    # move the reference between two of its edges, each step's shift counted from the first edge
    for edge, shift in steps:
        lines += [
            f"let step_at = first + {(edge - 0.25) * T_REF:.6e}",
            "stop when time > $&step_at",
            "resume",
            f"let stepped_ns = first_ns + {shift * 1e9:.6e}",
            "alter vt_first $&stepped_ns",
            "delete all",
        ]
    lines += [
        "resume",
    ]
    if search:
        lines += ["end"]
    lines += [
        f"wrdata {folder}/loop.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def columns(path, probes=None):
    """wrdata writes a time column before every vector; keep one time column."""
    probes = PROBES if probes is None else probes
    data = spice.read_wrdata(path)
    if data.shape[1] != 2 * len(probes):
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(probes)}")
    t = data[:, 0]
    return t, {probe: data[:, 2 * i + 1] for i, probe in enumerate(probes)}


def simulate(folder, name, stop, codes, suppress_edge=None, hold=False, search=None):
    """A loop run's waveforms, first reference edge, steps, wall time and printout."""
    started = time.time()
    text = spice.run(deck(stop, codes, folder, suppress_edge, hold, search=search), folder, name)
    wall = time.time() - started
    if search:
        found = core_search.choices(text, search["target"], search["start_target"], codes["vctrl"])
        if found["vctrl"] is None:
            trials = ", ".join(f"band {int(b)} {f / 1e9:.4f} GHz" for b, f in found["trials"])
            ring_bench_speed(found, codes["vctrl"])
            raise searches.OutOfRange(f"no band reaches {search['target'] / 1e9:.4f} GHz at the ladder midpoint "
                                      f"in the core's own ring ({trials})")
    first = re.search(r"^first_edge_ns = (\S+)", text, re.M)
    if not first:
        raise spice.SimulationError(f"{name}: no mux window found after the warm-up")

    # count the steps from the rows written
    t, v = columns(folder / "loop.txt")
    steps = t.size
    return t, v, float(first.group(1)) * 1e-9, steps, wall, text


def ring_bench_speed(found, v_mid):
    """The ring bench's deck against the core's own ring, in the chosen band at the ladder midpoint.

    The core's rate is the band search's check of its chosen band, timed in the warm-up with the
    pump held, vctrl forced and the window shut. Prints and returns the bench's excess in %.
    """
    band, f_core = found["trials"][core_search.BAND_BITS]
    point = ring.simulate(int(band), v_mid)
    if point["stopped"]:
        raise spice.SimulationError(f"the ring bench's deck stopped in band {int(band)} at {v_mid:.4f} V")
    excess = 100.0 * (point["freq"] / f_core - 1.0)
    print(f"loop: band {int(band)} at {v_mid:.4f} V: {f_core / 1e9:.5f} GHz in the core, "
          f"{point['freq'] / 1e9:.5f} GHz on the ring bench's deck", flush=True)
    print(f"ring_bench_excess_pct = {excess:.3f}")
    return excess


def windows(t, v):
    """Centres of the mux window, from sel_p - sel_n."""
    sel = v["v(xcore.sel_p)"] - v["v(xcore.sel_n)"]
    opens = measure.edges(t, sel, 0.0, rising=True)
    closes = measure.edges(t, sel, 0.0, rising=False)
    centres = []
    for start in opens:
        after = closes[closes > start]
        if after.size:
            centres.append((start + after[0]) / 2)
    return np.array(centres)


def figures(t, v, vddl, vdd, first_edge, step_edge=STEP_EDGE, counted_end=None):
    """The loop bench's figures from a run's waveforms, and its table by reference cycle.

    The held stretch is the last 20 cycles before reference edge counted_end, or before the
    run's end, that start 5 cycles or more after step_edge.
    """
    clk = measure.edges(t, v["v(clk_out_p)"] - v["v(clk_out_n)"])
    ref_mux = measure.edges(t, v["v(xcore.ref_p)"] - v["v(xcore.ref_n)"])
    ref_mux = ref_mux[ref_mux > first_edge - 1e-9]
    ref_pfd = measure.edges(t, v["v(xcore.ref_cmos)"], vddl / 2)
    ring_pfd = measure.edges(t, v["v(xcore.ring_cmos)"], vddl / 2)
    ref_pfd = ref_pfd[ref_pfd > first_edge - 1e-9]
    if ref_pfd.size != ref_mux.size:
        raise ValueError(f"{ref_mux.size} reference edges at the mux, {ref_pfd.size} at the PFD")
    if ref_mux.size <= step_edge + 2:
        raise ValueError(f"{ref_mux.size} reference edges, the step lands on edge {step_edge}")

    # window at each reference edge, PFD error per cycle
    sel = v["v(xcore.sel_p)"] - v["v(xcore.sel_n)"]
    in_window = measure.sample(t, sel, ref_mux) > 0
    pfd_error = measure.pfd_errors(ref_pfd, ring_pfd, T_REF)

    # ring's own error between replacements, and vctrl at each reference edge
    vctrl = v["v(xcore.vctrl)"]
    ring_period = measure.free_periods(ref_mux, clk, N)
    ring_error = measure.ring_errors(ref_mux, clk, N, T_REF)
    vctrl_at_edge = measure.sample(t, vctrl, ref_mux)

    # pump pulses of each comparison
    pulses = measure.pump_pulses(t, v["v(xcore.up)"], v["v(xcore.dn)"], vddl / 2, ref_pfd)

    # held stretch
    cycles = measure.counted_cycles(ref_mux.size if counted_end is None else counted_end, step_edge)
    held = measure.held(ref_mux, in_window, clk, pfd_error, pulses["up"], pulses["dn"], N, cycles)
    result = dict(held_cycles=int(np.count_nonzero(held)))
    held_error = np.nan
    if np.any(held):
        held_error = float(np.mean(pfd_error[cycles][held]))
        result["held_error_ps"] = held_error * 1e12
        difference = (pfd_error - ring_error)[cycles][held]
        if np.all(np.isfinite(difference)):
            result["held_pfd_less_ring_ps"] = float(np.mean(difference)) * 1e12

    # loop gain from the settling before the step, against the held error
    # Edge 0 meets the ring's free-running phase, so the sequence starts at edge 1.
    settle = pfd_error[1:step_edge]
    try:
        gain, own = measure.settling_fit(settle, held_error)
        result["fit_settled_error_ps"] = own * 1e12
        print(f"loop: the settling fits K = {gain:.3f} against the held error", flush=True)
        result["loop_gain"] = measure.loop_gain(settle, held_error)
        result["bandwidth_mhz"] = measure.bandwidth_mhz(result["loop_gain"])
    except ValueError as error:
        print(f"loop: no loop gain from the settling: {error}", flush=True)

    # the same fit to the ring's own error, for comparison
    try:
        ring_held = float(np.mean(ring_error[cycles][held])) if np.any(held) else np.nan
        gain, own = measure.settling_fit(ring_error[1:step_edge], ring_held)
        print(f"loop: the ring's own error fits K = {gain:.3f} against its held {ring_held * 1e12:.2f} ps, "
              f"and settles toward {own * 1e12:.2f} ps by itself", flush=True)
    except ValueError as error:
        print(f"loop: no loop gain from the ring's own error: {error}", flush=True)

    # loop gain from vctrl's correction of the phase step
    # vctrl dips for about 5 ns after each pump pulse before it settles, so the step is read
    # from one reference edge to the next rather than 3 ns after the pulse as vctrl_steps does.
    try:
        free = np.isfinite(ring_period)
        slope = measure.tuning_slope(ring_period[free], vctrl_at_edge[free])
        step = float(vctrl_at_edge[step_edge + 1] - vctrl_at_edge[step_edge])
        result["tuning_slope_ps_per_v"] = slope * 1e12
        result["step_vctrl_mv"] = step * 1e3
        result["step_loop_gain"] = measure.step_gain(step, slope, N, pfd_error[step_edge] - held_error)
    except ValueError as error:
        print(f"loop: no loop gain from the step's correction: {error}", flush=True)

    # stretch figures
    period_error = measure.period_errors(ref_mux, clk, N, cycles)
    start, stop = ref_mux[cycles[0] - 1], ref_mux[cycles[-1]]
    stretch = clk[(clk >= start) & (clk < stop)]
    result.update(
        period_error_ps=abs(float(np.mean(period_error))) * 1e12,
        ref_spur_dbc=measure.ref_spur_dbc(stretch, N),
        power_mw=measure.power_mw(t, [-v["i(vcc)"], -v["i(vddl)"]], [vdd, vddl], start, stop),
    )
    marks = np.full(ref_mux.size, "", dtype=object)
    marks[cycles] = np.where(held, "held", "counted")
    table = dict(pfd_error=pfd_error, ring_error=ring_error, ring_period=ring_period, vctrl=vctrl_at_edge,
                 in_window=in_window, up=pulses["up"], dn=pulses["dn"], mark=marks)
    return result, table


def print_table(table, run="loop", steps=f"the step on edge {STEP_EDGE}"):
    """One line a reference cycle: the PFD's error beside the ring's own."""
    print(f"{run}: by reference cycle, {steps}; ring error is N times the ring's mean "
          f"period between replacements less {T_REF * 1e9:.0f} ns")
    print("cycle  pfd_error_ps  ring_error_ps  difference_ps  ring_period_ps  vctrl_v  window  up/dn")
    for k in range(table["pfd_error"].size):
        pfd, ring = table["pfd_error"][k] * 1e12, table["ring_error"][k] * 1e12
        print(f"{k:5d}  {pfd:12.2f}  {ring:13.2f}  {pfd - ring:13.2f}  {table['ring_period'][k] * 1e12:14.3f}  "
              f"{table['vctrl'][k]:7.5f}  {int(table['in_window'][k]):6d}  "
              f"{table['up'][k]:.0f}/{table['dn'][k]:.0f}  {table['mark'][k]}".rstrip(), flush=True)


def vctrl_steps(t, vctrl, first, edges):
    """Change of vctrl across each reference edge, from 2 ns before to 3 ns after."""
    before = measure.sample(t, vctrl, first + np.asarray(edges) * T_REF - 2e-9)
    after = measure.sample(t, vctrl, first + np.asarray(edges) * T_REF + 3e-9)
    return after - before


def suppress_step(t, v, first, edge):
    """vctrl step on the suppressed cycle against one normal correction.

    One normal correction is the step that the loop makes for the 20 ps
    reference phase step, on the edge that carries it.
    """
    vctrl = v["v(xcore.vctrl)"]
    suppressed = float(vctrl_steps(t, vctrl, first, [edge])[0])
    normal = float(vctrl_steps(t, vctrl, first, [STEP_EDGE])[0])
    if normal == 0:
        raise ValueError("the loop made no correction after the phase step")
    return dict(suppress_step_mv=suppressed * 1e3, normal_step_mv=normal * 1e3,
                suppress_ratio=abs(suppressed / normal))


def model_errors(text, edges):
    """The model case's PFD error at each reference edge from edge 0 on, in ps."""
    found = logic.parse_case(MODEL_CASE, text)
    if found["failures"]:
        failed = "; ".join(line[5:] for line in text.splitlines() if line.startswith("FAIL "))
        raise logic.BenchError(f"{int(found['failures'])} checks of {MODEL_CASE} failed: {failed}")

    # every edge once, in order
    errors = []
    for line in MODEL_LINE.findall(text):
        match = MODEL_VALUE.match(line.rstrip())
        if not match:
            raise logic.BenchError(f"{MODEL_CASE} printed a garbled line {line.strip()!r}")
        edge, value = match.groups()
        if int(edge) != len(errors):
            raise logic.BenchError(f"{MODEL_CASE} printed edge {edge} where edge {len(errors)} was due")
        try:
            errors.append(float(value))
        except ValueError:
            raise logic.BenchError(f"{MODEL_CASE} printed a garbled error {line.strip()!r}") from None
    if len(errors) != edges:
        raise logic.BenchError(f"{MODEL_CASE} printed {len(errors)} edges of {edges}")
    errors = np.array(errors)
    if not np.all(np.isfinite(errors)):
        raise logic.BenchError(f"{MODEL_CASE} printed an error that is not finite")
    return errors


def model_gain(text):
    """The model's loop gain at the step, as its step case prints it."""
    found = MODEL_GAIN.findall(text)
    if len(found) != 1:
        raise logic.BenchError(f"{MODEL_CASE} printed model_loop_gain {len(found)} times, not once")
    try:
        gain = float(found[0])
    except ValueError:
        raise logic.BenchError(f"{MODEL_CASE} printed a garbled loop gain {found[0]!r}") from None
    if not np.isfinite(gain) or gain <= 0:
        raise logic.BenchError(f"{MODEL_CASE} printed a loop gain of {gain}")
    return gain


def lag_share(tau, period=T_REF):
    """Share of a vctrl step that the ring's phase takes up within the cycle, for a first-order lag tau."""
    if not np.isfinite(tau) or not 0 < tau < 10 * period:
        raise ValueError(f"vctrl time constant {tau!r} s is not a lag the model can carry")
    return 1.0 - tau / period * (1.0 - np.exp(-period / tau))


def model_args(fit):
    """Plusargs that give the model the core's ring curve, replaced-edge curve and vctrl lag at this corner.

    The replaced-edge curve is the core's reference sweep, point by point: its slope runs from about 0.6
    for a reference 15 to 35 ps early to under 0.1 for a later one, and the window's close bends it past
    40 ps, so no one carry follows the transistor run's first cycles. The straight carry is still given,
    and the model uses it only where no curve is.
    """
    for name in ("osc_fa", "osc_fb", "osc_fc", "osc_v0", "osc_tau", "core_curve_slope"):
        if name not in fit or not np.isfinite(fit[name]):
            raise ValueError(f"the fit has no {name}")
    args = [f"+ring_fa_hz={fit['osc_fa']:.8e}", f"+ring_fb_hz_per_v={fit['osc_fb']:.8e}",
            f"+ring_fc_hz_per_v2={fit['osc_fc']:.8e}", f"+ring_v0={fit['osc_v0']:.6f}",
            f"+carry={fit['core_curve_slope']:.5f}", f"+lag_share={lag_share(fit['osc_tau']):.5f}"]
    if "core_curve_points" in fit:
        offsets, phases = (np.asarray(values, dtype=float) for values in fit["core_curve_points"])
        if offsets.ndim != 1 or offsets.shape != phases.shape or offsets.size < 2 or not np.all(np.isfinite(offsets)) \
                or not np.all(np.isfinite(phases)) or np.any(np.diff(offsets) <= 0):
            raise ValueError("the replaced-edge curve needs two or more finite points with rising offsets")
        args.append(f"+curve_points={offsets.size}")
        for k, (offset, phase) in enumerate(zip(offsets, phases)):
            args += [f"+curve_offset_ps_{k}={offset * 1e12:.4f}", f"+curve_phase_ps_{k}={phase * 1e12:.4f}"]
    return args


def model_shift(fit):
    """The replaced edge's place from the reference (ps) for a PFD error (ps), as model_args gives the model."""
    curve = None
    if "core_curve_points" in fit:
        curve = [(x * 1e12, y * 1e12) for x, y in zip(*fit["core_curve_points"])]
    return lambda error: loop_sequence.replaced_shift(error, fit["core_curve_slope"], curve)


def model_run(corner, band, start_error_ps, edges, step_edge=STEP_EDGE, down_edge=None, extra=()):
    """Run the model of the same start and step at this corner: its PFD errors (ps) and its loop gain, or
    None when the model has no parameters there.

    The model starts in the run's band with the run's free-running error, rather than at its preset.
    extra, from model_args, gives it the core's own ring, replaced-edge slope and vctrl lag.
    """
    params = f"params_{corner}.svh"
    if not (logic.ROOT / "model" / params).is_file():
        return None

    # Build in a folder of its own, because the model bench may compile the same corner at the same time
    down = f", back on edge {down_edge}" if down_edge is not None else ""
    print(f"loop: running the model's {MODEL_CASE} with model/{params}, band {band}, start {start_error_ps:.2f} ps "
          f"a cycle off, step on edge {step_edge}{down}, {edges} edges {' '.join(extra)}", flush=True)
    bench = logic.compile_bench(logic.ROOT / "build" / "loop_model" / corner, params)
    command = ["vvp", "-n", str(bench), f"+case={MODEL_CASE}", f"+band={band}",
               f"+start_error_ps={start_error_ps:.3f}", f"+step_edge={step_edge}", f"+edges={edges}", *extra]
    if down_edge is not None:
        command.append(f"+down_edge={down_edge}")
    text = logic.run(command)
    return dict(errors=model_errors(text, edges), loop_gain=model_gain(text))


def model_step(corner, band, start_error_ps, edges, step_edge=STEP_EDGE):
    """The model's PFD errors of the same start and step, with its band table, or None."""
    run = model_run(corner, band, start_error_ps, edges, step_edge)
    return None if run is None else run["errors"]


def pump_volts_per_ps(corner):
    """The pump bench's vctrl move a ps of PFD error, as the model's parameters at this corner hold it."""
    path = logic.ROOT / "model" / f"params_{corner}.svh"
    if not path.is_file():
        return None
    found = PUMP_PARAM.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path.name} sets PUMP_V_PER_PS {len(found)} times, not once")
    value = float(found[0])
    if not 0 < value < 1e-2:
        raise ValueError(f"{path.name} sets PUMP_V_PER_PS to {value}")
    return value


def gain_readings(readings, spread=None):
    """Spread of the loop gain's readings as a share of their mean in %, and whether it lies within spread
    (K_SPREAD by default)."""
    spread = K_SPREAD if spread is None else spread
    values = np.array([value for value in readings.values() if value is not None], dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"loop gain readings {readings} hold fewer than two positive values")
    figure = 100.0 * float(np.ptp(values) / np.mean(values))
    return figure, figure <= spread


def step_comparison(pfd_error, model):
    """step_error_pct of the run's PFD errors (s) against the model's (ps), edge by edge from the step on.

    Both runs start from the same codes and take the same step on the same
    edge, so the settling they carry into the step is alike. Each run's own
    held error, the mean of its last HELD_TAIL edges, is taken off, because
    the step's response two cycles on is only about 20 K (1 - K) ps and a
    standing error of a few ps would swamp the share it is scaled by.
    """
    transistor = np.asarray(pfd_error, dtype=float) * 1e12
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape:
        raise ValueError(f"{transistor.size} transistor edges against {model.size} model edges")
    if transistor.size < STEP_EDGE + HELD_TAIL:
        raise ValueError(f"{transistor.size} edges leave no held stretch after the step")
    transistor = transistor - np.mean(transistor[-HELD_TAIL:])
    model = model - np.mean(model[-HELD_TAIL:])
    return measure.step_error_pct(transistor[STEP_EDGE:], model[STEP_EDGE:])


def finished_run(folder):
    """Waveforms, first reference edge and step count of a finished run in folder."""
    text = (folder / "loop.log").read_text()
    first = re.search(r"^first_edge_ns = (\S+)", text, re.M)
    if not first:
        raise spice.SimulationError(f"{folder / 'loop.log'} holds no finished loop run")
    t, v = columns(folder / "loop.txt")
    return t, v, float(first.group(1)) * 1e-9, t.size


def whole_run(args):
    """The whole transistor loop from the searches' start, settling, the step and the held stretch."""
    c = spice.corner()
    if args.finished:
        # read the finished run
        folder, log = pathlib.Path(args.finished[0]), pathlib.Path(args.finished[1])
        found = logic.figures(log.read_text())
        band = logic.require(found, "band", integer=True, low=0, high=15)
        start_preset = logic.require(found, "start_preset", integer=True, low=0, high=127)
        print(f"loop: figures of the finished run in {folder}, band {band}, start preset {start_preset}", flush=True)
        t, v, first, steps = finished_run(folder)
        wall = None
    else:
        name = "loop"
        if args.trim is not None:
            name += f"_trim{args.trim}"
        if args.suppress_at is not None:
            name += f"_suppress{args.suppress_at}"
        folder = spice.workdir(name)

        # warm up with the pump held, searching the band and the start's vctrl on the core's own ring,
        # then release the pump 1 ns before the first reference edge
        v_mid = searches.V_MID
        search = dict(target=N / T_REF, start_target=N / (T_REF + searches.LOCK_DRIFT - searches.START_AIM))
        codes = dict(PRESETS[c["name"]], band=searches.BANDS // 2, preset=searches.MIDPOINT, vctrl=v_mid)
        if args.trim is not None:
            codes["trim"] = args.trim
        stop = WARMUP + (args.cycles + 1.5) * T_REF
        print(f"loop: corner {c['name']}, N = {N}, band search for {search['target'] / 1e9:.4f} GHz at "
              f"{v_mid:.4f} V and a start at {search['start_target'] / 1e9:.4f} GHz on the core's own ring, "
              f"then {args.cycles} reference cycles after a {WARMUP * 1e9:.0f} ns warm-up, to "
              f"{stop * 1e9:.0f} ns", flush=True)
        t, v, first, steps, wall, text = simulate(folder, "loop", stop, codes, args.suppress_at, search=search)
        found = core_search.choices(text, search["target"], search["start_target"], v_mid)
        for code, f in found["trials"]:
            print(f"loop: band trial {int(code):2d} at {v_mid:.4f} V: {f / 1e9:.4f} GHz", flush=True)
        for vctrl, f in found["vctrl_trials"]:
            print(f"loop: vctrl trial at {vctrl:.4f} V: {f / 1e9:.4f} GHz", flush=True)
        ring_bench_speed(found, v_mid)
        band = found["band"]
        start_preset = min(max(round((found["vctrl"] - LADDER_ZERO) / LADDER_STEP), 0), searches.PRESETS - 1)
        print(f"band = {band}")
        print(f"start_vctrl_v = {found['vctrl']:.5f}")
        print(f"start_preset = {start_preset}")
        print(f"loop: {steps} steps in {wall:.0f} s, {wall / steps * 1e3:.1f} ms a step, "
              f"first reference edge at {first * 1e9:.3f} ns", flush=True)

    # free-running error at the start, between the last two windows of the warm-up
    # The window holds the ring's edge back while no reference comes, so the edges next to it are left out.
    clk = measure.edges(t, v["v(clk_out_p)"] - v["v(clk_out_n)"])
    centres = windows(t, v)
    centres = centres[centres < first - 1e-9]
    if centres.size < 2:
        raise ValueError(f"{centres.size} mux windows in the warm-up, need two to time the free-running ring")
    warm = clk[(clk > centres[-2] + 1e-9) & (clk < centres[-1] - 1e-9)]
    warm_error = N * measure.period(warm) - T_REF
    print(f"loop: free-running error late in the warm-up {warm_error * 1e12:.1f} ps a cycle, between the "
          f"windows at {centres[-2] * 1e9:.2f} and {centres[-1] * 1e9:.2f} ns", flush=True)

    result, table = figures(t, v, c["vddl"], c["vdd"], first)
    pfd_error = table["pfd_error"]
    print_table(table)

    # withhold the bandwidth unless the run starts far enough off lock
    # A start closer than 50 ps a cycle cannot show that the loop corrects.
    if "held_error_ps" in result and np.isfinite(pfd_error[1]):
        result["start_error_ps"] = (pfd_error[1] * 1e12) - result["held_error_ps"]
    if "bandwidth_mhz" in result and abs(result["start_error_ps"]) < START_ERROR * 1e12:
        print(f"loop: the start lies only {result['start_error_ps']:.1f} ps a cycle off lock, under "
              f"{START_ERROR * 1e12:.0f} ps, so bandwidth_mhz is not given", flush=True)
        del result["bandwidth_mhz"]
    if args.suppress_at is not None:
        result.update(suppress_step(t, v, first, args.suppress_at))
    print(f"steps = {steps}")
    if wall is not None:
        print(f"wall_s = {wall:.0f}")
        print(f"step_ms = {wall / steps * 1e3:.2f}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")

    # model of the same start and step
    # A model run that fails withholds step_error_pct only, so the transistor figures above still count.
    try:
        model = model_step(c["name"], band, warm_error * 1e12, pfd_error.size)
    except logic.BenchError as error:
        print(f"loop: the model's {MODEL_CASE} failed, so step_error_pct is not given: {error}", flush=True)
        return
    if model is None:
        print(f"loop: the model has no parameters at {c['name']}, so step_error_pct is not given")
        return
    print("loop: model PFD error by edge (ps): " + " ".join(f"{e:.1f}" for e in model), flush=True)
    print(f"step_error_pct = {step_comparison(pfd_error, model):.4g}")


# Two-run form: a transistor run started in lock, and a settling run with behavioural oscillator and dividers

TRANSISTOR_EDGES = 13        # reference edges 0 to 12, twelve cycles
TRANSISTOR_STEP_EDGE = 2
FIT_CYCLES = range(1, 12)    # comparisons whose vctrl move the fit reads; edge 0 meets the free-running ring
VCTRL_BEFORE = 2e-9          # vctrl is read this long before each reference edge, clear of the pump's dip
CLK_CYCLES = 5               # last cycles whose clk_out period error is printed beside the fit's
MODEL_EDGES = 60             # the model runs on past the transistor run until its own error settles
SNAPSHOT_AFTER = 1e-9        # the snapshot is written this long after the first reference edge
SETTLING_WARMUP = 80e-9       # the tt core's bias is within 0.1 % by 60 ns; the path probe comes at about 59 ns
SETTLING_EDGES = 47          # edges 0 to 46; edge 46 ends the cycle whose vctrl move the -20 ps step reads
SETTLING_STEP_EDGE = 20      # the +20 ps step, after 19 cycles of settling
SETTLING_DOWN_EDGE = 45      # the -20 ps step, after the held stretch of edges 25 to 44
SETTLING_AIM = -90e-12       # the settling run's ring starts this much a cycle fast of N f_ref
# The start is fast, so that the first references come late into the mux window. A reference more than
# about 50 ps early stops these cells' ring until it falls (make review-r1), and a start 70 ps slow did so.
# The lock itself can lie 20 ps a cycle fast (tt, band 7), and an 80 ps aim then started only 49.3 ps from it.
K_SPREAD = 20.0              # % by which K from the settling and both steps may differ
CURVE_SPAN = (-5e-12, 50e-12)  # reference offsets from the ring's edge around the loop's lock point

# Corners whose sign-off runs the whole transistor loop in place of the two runs
WHOLE_CORNERS = ()
# ngspice cuts the truncation error tolerance trtol from its default 7 to 1 in any deck with XSPICE
# devices, as the settling run's behavioural dividers are; the transistor run has none and keeps 7.
# At 1 the tt settling deck of the sign-off run of 5b690a6 took 1,583 s and at 7 1,103 s, but at 7
# the fitted ring's fast lag at ff (6.5 ps, under the 6.67 ps largest step) scattered the held error
# by 3 to 6 ps from cycle to cycle and one cycle fell out of the held stretch. At 3 the tt and ff
# settling decks hold 20 of 20, within about 0.7 ps from cycle to cycle at ff (doc/failures.md).
XSPICE_TRTOL = ["set xtrtol=3"]

SNAPSHOT_PROBES = [
    "v(clk_out_p)", "v(clk_out_n)", "v(xcore.n1p)", "v(xcore.n1n)", "v(xcore.n2p)", "v(xcore.n2n)",
    "v(xcore.n3p)", "v(xcore.n3n)", "v(xcore.clk_p)", "v(xcore.clk_n)", "v(xcore.div_p)", "v(xcore.div_n)",
    "v(xcore.div_cmos)", "v(pulse)", "v(xcore.sel_p)", "v(xcore.sel_n)",
]
TRANSISTOR_PROBES = list(dict.fromkeys(PROBES + SNAPSHOT_PROBES))
SETTLING_CELLS = ["bias_beta", "tap_buf", "cml2cmos", "sel_gen", "ref_buf", "pfd", "pump", "out_buf"]
SETTLING_LEVELS = ["behavioural/osc.spice", "behavioural/ilfd.spice", "behavioural/counter.spice",
                   "behavioural/sel_retime.spice", "nipsy_settling.spice"]


class CheckFailed(RuntimeError):
    pass


def snapshot_fit(data, found, vdd, vddl, v_mid, first):
    """Parameters of the behavioural oscillator and dividers from the transistor run's warm-up.

    data holds the snapshot's columns in SNAPSHOT_PROBES order, found the searches' result. The ring
    is timed in the chosen band at the ladder midpoint and at both vctrl trials. vctrl's time constant
    comes from the second trial, a vctrl step alone; the first trial also switches back from the far
    neighbour's band, whose own settling would set a shared fit, so its settled rate is fitted with that
    time constant from 2 ns after its start. The levels and delays of ring, ilfd and counter come from
    the last vctrl trial, when band and vctrl stand still.
    """
    t = data[:, 0]
    v = {probe: data[:, 2 * i + 1] for i, probe in enumerate(SNAPSHOT_PROBES)}
    trial0 = core_search.SEARCH_START + core_search.TRIALS * core_search.BAND_TRIAL
    trial1 = trial0 + core_search.PRESET_TRIAL
    end = trial1 + core_search.PRESET_TRIAL
    if t[-1] < end - 0.2e-9:
        raise spice.SimulationError(f"the snapshot ends at {t[-1] * 1e9:.2f} ns, before the searches' end")

    # settled rate and time constant of both vctrl trials
    mids, freqs = ring.frequency_track(t, v["v(clk_out_p)"] - v["v(clk_out_n)"])
    tau, (f2,) = settling_fit.exponential_settling(mids, freqs, [(trial1, end)])
    f1 = settling_fit.settled_end(mids, freqs, trial0, trial1, tau, skip=settling_fit.BAND_SKIP)
    (v1, _), (v2, _) = found["vctrl_trials"]
    rate = settling_fit.rate_curve([(v_mid, found["f0"]), (v1, f1), (v2, f2)], v_mid)

    # ring levels and the mux's ring-path delay
    last = (t >= trial1 + 2e-9) & (t <= end)
    high, low = settling_fit.levels(v["v(xcore.n3p)"][last])
    stages = [measure.edges(t[last], v[f"v(xcore.n{k}p)"][last] - v[f"v(xcore.n{k}n)"][last]) for k in (1, 2, 3)]
    tmux = ring.stage_delays(stages)[0]

    # window opening and close about the ring edge that it rejects, at the mux's ring input, for the
    # first reference edge (the window is shut through the searches)
    near = t >= first - 0.5e-9
    opens = measure.edges(t[near], v["v(xcore.sel_p)"][near] - v["v(xcore.sel_n)"][near])
    closes = measure.edges(t[near], v["v(xcore.sel_n)"][near] - v["v(xcore.sel_p)"][near])
    rises = measure.edges(t[near], v["v(xcore.n3n)"][near] - v["v(xcore.n3p)"][near])
    if opens.size == 0 or closes[closes > opens[0]].size == 0:
        raise spice.SimulationError("the snapshot holds no whole window at the first reference edge")
    closed = closes[closes > opens[0]][0]
    rejected = rises[(rises > opens[0]) & (rises < closed)]
    if rejected.size != 1:
        raise spice.SimulationError(f"the first window holds {rejected.size} rising ring edges at the mux's "
                                    "ring input, not one")
    window_open, window_close = rejected[0] - opens[0], closed - rejected[0]

    # ilfd delay from tap_buf's edge, its levels and edge
    clk = measure.edges(t[last], v["v(xcore.clk_p)"][last] - v["v(xcore.clk_n)"][last])
    div = measure.edges(t[last], v["v(xcore.div_p)"][last] - v["v(xcore.div_n)"][last])
    div_high, div_low = settling_fit.levels(v["v(xcore.div_p)"][last])
    div_edge = settling_fit.edge_time(t[last], v["v(xcore.div_p)"][last], div_high, div_low) / 0.6
    div_period = float(np.median(np.diff(div)))
    clk_period = float(np.median(np.diff(clk)))
    if abs(div_period / clk_period - 3) > 0.01:
        raise spice.SimulationError(f"the ilfd runs at 1/{div_period / clk_period:.3f} of tap_buf's rate, not 1/3")
    ilfd_delay = settling_fit.delay_after(div, clk)

    # counter delay, modulus and edge over the searches
    counting = t >= core_search.SEARCH_START
    clock = measure.edges(t[counting], v["v(xcore.div_cmos)"][counting], vddl / 2)
    pulses = measure.edges(t[counting], v["v(pulse)"][counting], vddl / 2)
    if pulses.size < 3:
        raise spice.SimulationError(f"{pulses.size} counter pulses in the searches, need three")
    counts = np.diff(np.searchsorted(clock, pulses))
    if np.any(counts != N // 3):
        raise spice.SimulationError(f"the counter counts {sorted(set(counts.tolist()))} ilfd cycles a pulse, "
                                    f"not {N // 3}")
    count_delay = settling_fit.delay_after(pulses, clock)
    count_edge = settling_fit.edge_time(t[counting], v["v(pulse)"][counting], vddl, 0.0) / 0.6

    return dict(
        osc_fa=rate[0], osc_fb=rate[1], osc_fc=rate[2], osc_v0=v_mid, osc_tau=tau, core_tmux=tmux,
        osc_voff=vdd - high, osc_vsw=high - low, core_window_open=float(window_open),
        core_window_close=float(window_close),
        ilfd_tdelay=ilfd_delay, ilfd_voff=vdd - div_high, ilfd_vsw=div_high - div_low, ilfd_tedge=div_edge,
        count_tdelay=count_delay, count_tedge=count_edge, count_vth=vddl / 2,
    )


def fit_oscillator(fit, folder, band, vctrl, temp):
    """The behavioural ring's stage split, reference skew, time constant and amplitude.

    The mux's replaced-edge curve comes from a reference sweep on the ring bench's deck in the run's
    band and vctrl, with the window placed about the ring's own edge as the core's sel_gen placed it
    for the transistor run's first reference edge. The window's opening can delay the edge that it
    rejects, and the sweep places its
    windows about the undelayed edge, so a first sweep measures that delay and a second one
    places the windows with it. The behavioural ring is then fitted to the curve and calibrated to
    the fitted rate and swing.
    """
    window = (fit["core_window_open"], fit["core_window_close"])
    for attempt in range(2):
        sweep = folder / f"sweep{attempt}"
        spice.run(replacement.transistor_deck(band, vctrl, window), sweep, "replacement")
        offset, shift, phase, _ = replacement.replacements(*replacement.read(sweep))
        delay = float(np.median(shift))
        window = (fit["core_window_open"] - delay, fit["core_window_close"] + delay) if attempt == 0 else window
    replacement.print_sweep("settling: core sweep", offset, shift, phase, _)
    target = replacement.curve(offset, phase, CURVE_SPAN)
    params = {name[4:]: value for name, value in fit.items() if name.startswith("osc_")}
    params["vsel"] = 2 * 1.380649e-23 * (temp + 273.15) / 1.602177e-19
    params, found = replacement.fit_mux(target, params, spice.corner()["vdd"], folder / "fit", T_MAX, window,
                                        span=CURVE_SPAN)
    fit.update({f"osc_{name}": value for name, value in params.items()})
    order = np.argsort(offset)
    fit.update(core_curve_slope=target[0], core_curve_phase=target[1], core_rejected_delay=delay,
               beh_curve_slope=found[0], beh_curve_phase=found[1],
               core_curve_points=(np.asarray(offset)[order], np.asarray(phase)[order]))
    return fit


def print_fit(fit):
    print(f"settling: oscillator fitted to the core's warm-up: {fit['osc_fa'] / 1e9:.5f} GHz at "
          f"{fit['osc_v0']:.4f} V, {fit['osc_fb'] / 1e9:.4f} GHz/V, {fit['osc_fc'] / 1e9:.4f} GHz/V^2, "
          f"vctrl time constant {fit['osc_tau'] * 1e9:.3f} ns, the core's mux ring-path delay {fit['core_tmux'] * 1e12:.2f} ps, "
          f"high level {fit['osc_voff'] * 1e3:.1f} mV under vcc, swing {fit['osc_vsw'] * 1e3:.1f} mV", flush=True)
    print(f"settling: ilfd {fit['ilfd_tdelay'] * 1e12:.1f} ps after tap_buf's edge, high level "
          f"{fit['ilfd_voff'] * 1e3:.0f} mV under vcc, swing {fit['ilfd_vsw'] * 1e3:.0f} mV, edge "
          f"{fit['ilfd_tedge'] * 1e12:.1f} ps; counter {fit['count_tdelay'] * 1e12:.1f} ps after div_cmos, "
          f"edge {fit['count_tedge'] * 1e12:.1f} ps", flush=True)
    print(f"settling: the core's first window opens {fit['core_window_open'] * 1e12:.1f} ps before the ring edge "
          f"that it rejects and closes {fit['core_window_close'] * 1e12:.1f} ps after it; its opening delays that edge "
          f"{fit['core_rejected_delay'] * 1e12:.1f} ps on the ring deck", flush=True)
    print(f"settling: replaced-edge curve, the new phase's slope against the reference's offset and its value at "
          f"zero offset: core {fit['core_curve_slope']:.3f} and {fit['core_curve_phase'] * 1e12:.2f} ps, behavioural "
          f"{fit['beh_curve_slope']:.3f} and {fit['beh_curve_phase'] * 1e12:.2f} ps, with the fast lag "
          f"{fit['osc_split']:.3f} of the stage time constant and the reference path {fit['osc_skew'] * 1e12:.2f} ps "
          "slower than the ring path", flush=True)
    print(f"settling: the behavioural ring alone runs at the fitted rate with its stage time constant "
          f"{fit['osc_scale']:.4f} of a period and its states swinging +-{fit['osc_amp']:.3f}", flush=True)
    print(f"settling_vctrl_tau_ns = {fit['osc_tau'] * 1e9:.4g}")


def ring_slope(fit, vctrl):
    """N times the ring period's slope against vctrl at vctrl, in s/V, from the fitted rate."""
    x = vctrl - fit["osc_v0"]
    f = fit["osc_fa"] + fit["osc_fb"] * x + fit["osc_fc"] * x * x
    return -N * (fit["osc_fb"] + 2 * fit["osc_fc"] * x) / (f * f)


def zero_charge_error(errors, vctrl):
    """PFD error at which a run's vctrl stops moving, from a straight line of each move against its error."""
    errors = measure._series("errors", errors, least=4)
    vctrl = measure._series("vctrl", vctrl, least=5)
    if vctrl.size != errors.size + 1:
        raise ValueError(f"{vctrl.size} vctrl samples for {errors.size} errors, need one more")
    gain, offset = np.polyfit(errors, np.diff(vctrl), 1)
    if gain == 0:
        raise ValueError("vctrl does not follow the error")
    return float(-offset / gain)


def cycle_table(t, v, vddl, first):
    """Per reference edge: PFD error, the ring's own error and period, vctrl before the edge, edge counts."""
    clk = measure.edges(t, v["v(clk_out_p)"] - v["v(clk_out_n)"])
    ref_mux = measure.edges(t, v["v(xcore.ref_p)"] - v["v(xcore.ref_n)"])
    ref_mux = ref_mux[ref_mux > first - 1e-9]
    ref_pfd = measure.edges(t, v["v(xcore.ref_cmos)"], vddl / 2)
    ref_pfd = ref_pfd[ref_pfd > first - 1e-9]
    ring_pfd = measure.edges(t, v["v(xcore.ring_cmos)"], vddl / 2)
    if ref_pfd.size != ref_mux.size:
        raise ValueError(f"{ref_mux.size} reference edges at the mux, {ref_pfd.size} at the PFD")
    sel = v["v(xcore.sel_p)"] - v["v(xcore.sel_n)"]
    pulses = measure.pump_pulses(t, v["v(xcore.up)"], v["v(xcore.dn)"], vddl / 2, ref_pfd)
    return dict(
        clk=clk, ref_mux=ref_mux, pfd_error=measure.pfd_errors(ref_pfd, ring_pfd, T_REF),
        ring_error=measure.ring_errors(ref_mux, clk, N, T_REF), ring_period=measure.free_periods(ref_mux, clk, N),
        vctrl=measure.sample(t, v["v(xcore.vctrl)"], ref_mux - VCTRL_BEFORE),
        in_window=measure.sample(t, sel, ref_mux) > 0, counts=measure.edge_counts(ref_mux, clk),
        up=pulses["up"], dn=pulses["dn"],
    )


def print_cycles(run, table, steps):
    print(f"{run}: by reference cycle, {steps}; ring error is N times the ring's mean period between "
          f"replacements less {T_REF * 1e9:.0f} ns, vctrl {VCTRL_BEFORE * 1e9:.0f} ns before the edge")
    print("cycle  pfd_error_ps  ring_error_ps  difference_ps  ring_period_ps  vctrl_v  edges  window  up/dn")
    for k in range(table["pfd_error"].size):
        pfd, own = table["pfd_error"][k] * 1e12, table["ring_error"][k] * 1e12
        print(f"{k:5d}  {pfd:12.2f}  {own:13.2f}  {pfd - own:13.2f}  {table['ring_period'][k] * 1e12:14.3f}  "
              f"{table['vctrl'][k]:7.5f}  {int(table['counts'][k]):5d}  {int(table['in_window'][k]):6d}  "
              f"{table['up'][k]:.0f}/{table['dn'][k]:.0f}", flush=True)


def transistor_figures(t, v, c, first, fit):
    """Figures of the transistor run: K and the settled period error from the correction fit, power."""
    table = cycle_table(t, v, c["vddl"], first)
    if table["ref_mux"].size < TRANSISTOR_EDGES:
        raise CheckFailed(f"{table['ref_mux'].size} reference edges of {TRANSISTOR_EDGES}")
    edges = slice(0, TRANSISTOR_EDGES)
    for name in ("pfd_error", "ring_error", "ring_period", "vctrl", "in_window", "counts", "up", "dn"):
        table[name] = table[name][edges]
    table["ref_mux"] = table["ref_mux"][edges]
    print_cycles("transistor", table, f"the 20 ps step on edge {TRANSISTOR_STEP_EDGE}")

    # N edges in every cycle
    counts = table["counts"][1:]
    if np.any(counts != N):
        raise CheckFailed(f"the transistor run's cycles hold {sorted(set(counts.tolist()))} clk_out edges, not {N}")
    print(f"transistor: every one of {counts.size} cycles holds {N} clk_out edges", flush=True)

    # K and the zero-charge error from each cycle's vctrl move against its error and the one before
    # A quarter of a comparison's charge reaches vctrl only in the next cycle, as the pump's output settles.
    cycles = np.array(FIT_CYCLES)
    errors, vctrl = table["pfd_error"][cycles], table["vctrl"][np.append(cycles, cycles[-1] + 1)]
    slope = ring_slope(fit, float(np.mean(vctrl)))
    found = measure.correction_fit(errors, vctrl, slope, lagged=True)
    e_zero = found["zero_charge_error"]
    immediate = found["immediate_share"] * found["volts_per_second"]
    late = found["volts_per_second"] - immediate

    # first correction of the step, less the late charge of the cycle before
    step = TRANSISTOR_STEP_EDGE
    error = float(table["pfd_error"][step] - e_zero)
    move = float(table["vctrl"][step + 1] - table["vctrl"][step])
    own = move - late * float(table["pfd_error"][step - 1] - e_zero)
    if own * error <= 0 or immediate <= 0:
        raise CheckFailed(f"the step's correction moves vctrl {own * 1e3:.2f} mV, the wrong way for its "
                          f"{error * 1e12:.1f} ps error from the zero-charge point")
    step_k = -slope * own / found["immediate_share"] / error
    print(f"transistor: the step's {error * 1e12:.1f} ps error from the zero-charge point moves vctrl "
          f"{own * 1e3:.2f} mV at once, a correction of the right sign (K {step_k:.3f} from it alone); "
          f"{found['immediate_share'] * 100:.0f} % of a comparison's charge reaches vctrl within its cycle", flush=True)

    # settled period error and spur
    # The step and the start move the two errors apart for a cycle or two, so the last cycles give the
    # ring's own error less the PFD's.
    # The replaced edge carries part of each error into the next cycle, so the difference is read against
    # the error before it, at the zero-charge point, over the cycles after the step.
    difference = measure.carried_difference(table["pfd_error"], table["ring_error"], e_zero,
                                            TRANSISTOR_STEP_EDGE + 1)
    settled = measure.settled_period_error(e_zero, difference)
    clk_error = measure.period_errors(table["ref_mux"], table["clk"], N,
                                      np.arange(TRANSISTOR_EDGES - CLK_CYCLES, TRANSISTOR_EDGES))
    result = dict(
        transistor_ring_slope_ps_per_v=slope * 1e12,
        transistor_loop_gain=found["loop_gain"],
        transistor_step_loop_gain=step_k,
        transistor_immediate_share=found["immediate_share"],
        transistor_fit_residual_mv=found["residual_rms"] * 1e3,
        transistor_zero_charge_error_ps=e_zero * 1e12,
        transistor_ring_less_pfd_ps=difference * 1e12,
        period_error_ps=abs(settled) * 1e12,
        ref_spur_dbc=measure.spur_from_period_error(settled, N, N / T_REF),
        clk_period_error_ps=float(np.mean(clk_error)) * 1e12,
        power_mw=measure.power_mw(t, [-v["i(vcc)"], -v["i(vddl)"]], [c["vdd"], c["vddl"]],
                                  table["ref_mux"][1], table["ref_mux"][-1]),
    )
    print(f"transistor: the fit of {cycles.size} vctrl moves gives K = {found['loop_gain']:.3f}, the error at zero "
          f"charge {e_zero * 1e12:.2f} ps and the ring's own error {difference * 1e12:.2f} ps from the "
          f"PFD's, so the loop settles to a period error of {settled * 1e12:.2f} ps; clk_out's replaced cycle in the "
          f"last {CLK_CYCLES} cycles is {result['clk_period_error_ps']:.2f} ps from its neighbours", flush=True)
    return result, table, e_zero


def transistor_step_comparison(corner, band, start_error_ps, pfd_error, e_zero, extra=(), shift=None):
    """step_error_pct of the transistor run against the model's same start and step, and the model's loop
    gain, or None.

    start_error_ps is the run's ring error on edge 1 less the ring error that the run settles to, since
    the mux path's mismatch puts the transistors' lock 3 to 33 ps from a zero ring error. A first model
    run finds the model's held PFD error e, where its ring runs e - s(e) a cycle off, s being shift, the
    replaced edge's place from the reference that the model is given; the second starts from there.
    """
    first = model_run(corner, band, start_error_ps, MODEL_EDGES, TRANSISTOR_STEP_EDGE, extra=extra)
    if first is None:
        return None
    held = float(np.mean(first["errors"][-HELD_TAIL:]))
    held_ring = held - (shift(held) if shift is not None else 0.0)
    model = model_run(corner, band, start_error_ps + held_ring, MODEL_EDGES, TRANSISTOR_STEP_EDGE, extra=extra)
    errors = model["errors"]
    model_zero = float(np.mean(errors[-HELD_TAIL:]))
    print("transistor: model PFD error by edge (ps): " + " ".join(f"{e:.1f}" for e in errors[:TRANSISTOR_EDGES]),
          flush=True)
    transistor = np.asarray(pfd_error, dtype=float) * 1e12 - e_zero * 1e12
    errors = errors[:TRANSISTOR_EDGES] - model_zero
    print("transistor: step responses from each one's held error (ps), transistors then model: "
          + " ".join(f"{a:.1f}/{b:.1f}" for a, b in zip(transistor, errors)), flush=True)
    count = TRANSISTOR_EDGES - TRANSISTOR_STEP_EDGE - 2
    share = measure.step_error_pct(transistor[TRANSISTOR_STEP_EDGE:], errors[TRANSISTOR_STEP_EDGE:], count=count)
    return share, model["loop_gain"]


def model_settling(corner, band, start_error_ps, extra):
    """The model's own settling fit over the settling run's start and steps: K and its settled error (ps)."""
    model = model_run(corner, band, start_error_ps, SETTLING_EDGES, SETTLING_STEP_EDGE, SETTLING_DOWN_EDGE, extra)
    if model is None:
        return None
    errors = model["errors"] * 1e-12
    cycles = measure.counted_cycles(SETTLING_DOWN_EDGE, SETTLING_STEP_EDGE)
    held = float(np.mean(errors[cycles]))
    gain, own = measure.settling_fit(errors[1:SETTLING_STEP_EDGE], held)
    print("settling: model PFD error by edge (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors), flush=True)
    return dict(loop_gain=gain, settled_error_ps=own * 1e12, held_error_ps=held * 1e12)


def settling_figures(t, v, c, first, fit):
    """Figures of the settling run: held cycles, K from the settling and from both steps."""
    result, table = figures(t, v, c["vddl"], c["vdd"], first, SETTLING_STEP_EDGE, SETTLING_DOWN_EDGE)
    print_table(table, "settling", f"+20 ps on edge {SETTLING_STEP_EDGE} and back on edge {SETTLING_DOWN_EDGE}")
    pfd_error = table["pfd_error"]
    if "held_error_ps" in result and np.isfinite(pfd_error[1]):
        result["start_error_ps"] = pfd_error[1] * 1e12 - result["held_error_ps"]
    if "bandwidth_mhz" in result and abs(result.get("start_error_ps", 0.0)) < START_ERROR * 1e12:
        print(f"settling: the start lies only {result['start_error_ps']:.1f} ps a cycle off lock, under "
              f"{START_ERROR * 1e12:.0f} ps, so bandwidth_mhz is not given", flush=True)
        del result["bandwidth_mhz"]

    # K from the -20 ps step, against the held error
    # The settling fit is not among the charge readings, since the replaced edge's carry-over slows the
    # settling itself; it is compared with the model's own settling fit instead.
    if "tuning_slope_ps_per_v" in result and "held_error_ps" in result:
        edge = SETTLING_DOWN_EDGE
        move = float(table["vctrl"][edge + 1] - table["vctrl"][edge])
        try:
            result["down_step_loop_gain"] = measure.step_gain(
                move, result["tuning_slope_ps_per_v"] * 1e-12, N, pfd_error[edge] - result["held_error_ps"] * 1e-12)
        except ValueError as error:
            print(f"settling: no loop gain from the -20 ps step: {error}", flush=True)
    print("settling: K " + ", ".join(f"{result[name]:.3f} from the {label}" for name, label in (
        ("loop_gain", "settling"), ("step_loop_gain", "+20 ps step"), ("down_step_loop_gain", "-20 ps step"))
        if name in result), flush=True)

    # only held_cycles and bandwidth_mhz are this run's row figures
    rows = ("held_cycles", "bandwidth_mhz")
    return {(name if name in rows else f"settling_{name}"): value for name, value in result.items()}


def transistor_deck(codes, folder, search, held=None):
    stop = WARMUP + (TRANSISTOR_EDGES + 0.5) * T_REF
    snapshot = dict(file=f"{folder}/warmup.txt", probes=SNAPSHOT_PROBES)
    return deck(stop, codes, folder, search=search, probes=TRANSISTOR_PROBES, snapshot=snapshot,
                steps=[(TRANSISTOR_STEP_EDGE, STEP)], held=held)


def settling_deck(codes, folder, fit, held=None):
    stop = SETTLING_WARMUP + (SETTLING_EDGES + 0.5) * T_REF
    params = [".param " + " ".join(f"{name}={value:.8e}" for name, value in fit.items() if name.startswith(("osc_", "ilfd_", "count_")))]
    return deck(stop, codes, folder, core="nipsy_settling", cells=SETTLING_CELLS, hierarchy=SETTLING_LEVELS,
                warmup=SETTLING_WARMUP, steps=[(SETTLING_STEP_EDGE, STEP), (SETTLING_DOWN_EDGE, 0.0)], force=True,
                params=params, xspice=True, held=held)


def first_edge(text, run):
    found = re.search(r"^first_edge_ns = (\S+)", text, re.M)
    if not found:
        raise spice.SimulationError(f"{run}: no mux window found after the warm-up")
    return float(found.group(1)) * 1e-9


def two_runs():
    """The transistor run and the settling run of one corner, side by side."""
    c = spice.corner()
    folder = spice.workdir("loop")
    v_mid = searches.V_MID
    target = N / T_REF
    search = dict(target=target, start_target=target)
    codes = dict(PRESETS[c["name"]], band=searches.BANDS // 2, preset=searches.MIDPOINT, vctrl=v_mid)

    # transistor run: the searches, then twelve cycles started in lock
    print(f"transistor: corner {c['name']}, N = {N}, band search for {target / 1e9:.4f} GHz at {v_mid:.4f} V and "
          f"vctrl for the same rate on the core's own ring, then {TRANSISTOR_EDGES - 1} cycles with the 20 ps step "
          f"on edge {TRANSISTOR_STEP_EDGE}, every block on transistors", flush=True)
    started = time.time()
    held = held_point.held_point(folder / "held_transistor", codes, codes["vctrl"])
    transistor = spice.Background(transistor_deck(codes, folder / "transistor", search, held), folder / "transistor",
                                  "loop")
    runs = [transistor]
    try:
        try:
            text = transistor.wait_for("snapshot written")
        except spice.SimulationError:
            # out of range ends the run after the searches, which the full printout tells
            text = transistor.finish()
        found = core_search.choices(text, target, target, v_mid)
        for code, f in found["trials"]:
            print(f"transistor: band trial {int(code):2d} at {v_mid:.4f} V: {f / 1e9:.4f} GHz", flush=True)
        if found["vctrl"] is None:
            transistor.stop()
            raise searches.OutOfRange(f"no band reaches {target / 1e9:.4f} GHz at the ladder midpoint in the core's "
                                      "own ring, so neither run goes on")
        for vctrl, f in found["vctrl_trials"]:
            print(f"transistor: vctrl trial at {vctrl:.4f} V: {f / 1e9:.4f} GHz", flush=True)
        print(f"band = {found['band']}")
        print(f"start_vctrl_v = {found['vctrl']:.5f}")
        searched = time.time() - started

        # settling run, fitted to the warm-up while the transistor run goes on
        try:
            fit = snapshot_fit(spice.read_wrdata(folder / "transistor" / "warmup.txt"), found, c["vdd"], c["vddl"], v_mid,
                               first_edge(text, "transistor"))
        except (ValueError, spice.SimulationError):
            transistor.stop()
            raise
        fit = fit_oscillator(fit, folder / "calibration", found["band"], found["vctrl"], c["temp"])
        print_fit(fit)
        extra = model_args(fit)
        print(f"loop: the model carries the core's replaced-edge curve, its {len(fit['core_curve_points'][0])} sweep "
              f"points (straight slope {fit['core_curve_slope']:.3f} from {CURVE_SPAN[0] * 1e12:.0f} to "
              f"{CURVE_SPAN[1] * 1e12:.0f} ps, unused), and passes "
              f"{lag_share(fit['osc_tau']):.3f} of a correction within its cycle (vctrl time constant "
              f"{fit['osc_tau'] * 1e9:.2f} ns), on the core's fitted ring", flush=True)
        start_rate = N / (T_REF + SETTLING_AIM)
        settling_codes = dict(codes, band=found["band"],
                              vctrl=settling_fit.vctrl_for((fit["osc_fa"], fit["osc_fb"], fit["osc_fc"]), v_mid,
                                                           start_rate, core_search.V_LOW, core_search.V_HIGH))
        print(f"settling: started {-SETTLING_AIM * 1e12:.0f} ps a cycle fast, {start_rate / 1e9:.4f} GHz at vctrl "
              f"{settling_codes['vctrl']:.4f} V, after a {SETTLING_WARMUP * 1e9:.0f} ns warm-up; +20 ps on edge "
              f"{SETTLING_STEP_EDGE}, back on edge {SETTLING_DOWN_EDGE}; ring, mux, ilfd, counter and sel_retime behavioural, "
              "tap_buf, cml2cmos, sel_gen, PFD, pump, ref_buf, bias and out_buf on transistors", flush=True)
        held = held_point.held_point(folder / "held_settling", settling_codes, settling_codes["vctrl"])
        settling = spice.Background(settling_deck(settling_codes, folder / "settling", fit, held), folder / "settling",
                                    "loop")
        runs.append(settling)
        settling_started = time.time()

        # both runs' figures
        failed = []
        try:
            text = transistor.finish()
        except spice.SimulationError:
            settling.stop()
            raise
        wall = time.time() - started
        t, v = columns(folder / "transistor" / "loop.txt", TRANSISTOR_PROBES)
        print(f"transistor: {t.size} steps in {wall:.0f} s ({searched:.0f} s to the searches' end)", flush=True)
        print(f"transistor_steps = {t.size}")
        print(f"transistor_wall_s = {wall:.0f}")
        try:
            result, table, e_zero = transistor_figures(t, v, c, first_edge(text, "transistor"), fit)
        except (CheckFailed, ValueError) as error:
            print(f"transistor: {error}", flush=True)
            failed.append("transistor")
            result, table = {}, None
        for name, value in result.items():
            print(f"{name} = {value:.4g}")
        share, readings = None, {}
        if table is not None:
            readings["transistor fit"] = result.get("transistor_loop_gain")
            try:
                # the ring's error on edge 1 from the error it settles to, as the model's start
                if not np.isfinite(table["ring_error"][1]):
                    raise ValueError("the transistor run gives no ring error on edge 1 to start the model from")
                settled_ps = result["transistor_zero_charge_error_ps"] + result["transistor_ring_less_pfd_ps"]
                start_ps = float(table["ring_error"][1]) * 1e12 - settled_ps
                compared = transistor_step_comparison(c["name"], found["band"], start_ps, table["pfd_error"], e_zero,
                                                      extra, model_shift(fit))
                if compared is None:
                    print(f"transistor: the model has no parameters at {c['name']}, so step_error_pct is not given")
                else:
                    share, readings["model"] = compared
                    print(f"transistor_model_step_error_pct = {share:.4g}")
            except (logic.BenchError, ValueError) as error:
                print(f"transistor: no step comparison with the model, so step_error_pct is not given: {error}", flush=True)

        text = settling.finish()
        wall = time.time() - settling_started
        t, v = columns(folder / "settling" / "loop.txt")
        print(f"settling: {t.size} steps in {wall:.0f} s", flush=True)
        print(f"settling_steps = {t.size}")
        print(f"settling_wall_s = {wall:.0f}")
        try:
            result = settling_figures(t, v, c, first_edge(text, "settling"), fit)
        except ValueError as error:
            print(f"settling: {error}", flush=True)
            failed.append("settling")
            result = {}
        for name, value in result.items():
            print(f"{name} = {value:.4g}")

        # the model's own settling over the settling run's start and steps
        try:
            model = model_settling(c["name"], found["band"], SETTLING_AIM * 1e12, extra)
            if model is not None and "settling_loop_gain" in result:
                print(f"settling: the settling fits K = {result['settling_loop_gain']:.3f} on the run and "
                      f"{model['loop_gain']:.3f} on the model, which settles to {model['settled_error_ps']:.2f} ps "
                      f"against its held {model['held_error_ps']:.2f} ps", flush=True)
                print(f"settling_model_loop_gain = {model['loop_gain']:.4g}")
        except (logic.BenchError, ValueError) as error:
            print(f"settling: the model's settling failed: {error}", flush=True)

        # one loop gain, however it is read
        readings["+20 ps step"] = result.get("settling_step_loop_gain")
        readings["-20 ps step"] = result.get("settling_down_step_loop_gain")
        pump_gain = pump_volts_per_ps(c["name"])
        equation = None
        if pump_gain is not None:
            equation = pump_gain * 1e12 * abs(ring_slope(fit, found["vctrl"]))
            print(f"loop: the blocks give K = {equation:.3f}, the pump bench's {pump_gain * 1e6:.1f} uV a ps of error "
                  f"times N and the core's ring period slope {abs(ring_slope(fit, found['vctrl'])) * 1e12:.0f} ps/V "
                  f"at {found['vctrl']:.4f} V", flush=True)
            print(f"loop_gain_blocks = {equation:.4g}")
        print("loop: K read by charge: " + ", ".join(
            f"{name} {value:.3f}" if value is not None else f"{name} none" for name, value in readings.items())
            + (f", against {equation:.3f} from the blocks" if equation is not None else ""), flush=True)
        agree = False
        try:
            figure, agree = gain_readings(dict(readings, blocks=equation))
            print(f"loop_gain_readings_spread_pct = {figure:.4g}")
            print(f"loop: the readings lie {figure:.1f} % apart, {'within' if agree else 'outside'} "
                  f"{K_SPREAD:.0f} %", flush=True)
        except ValueError as error:
            print(f"loop: no spread of the loop gain's readings: {error}", flush=True)
        missing = [name for name, value in readings.items() if value is None]
        if share is not None and agree and not missing:
            print(f"step_error_pct = {share:.4g}")
        elif share is not None:
            print("loop: step_error_pct is not given, because the loop gain's readings "
                  + (f"lack {', '.join(missing)}" if missing else f"lie more than {K_SPREAD:.0f} % apart"), flush=True)
        print(f"loop: both runs in {time.time() - started:.0f} s", flush=True)
        if failed:
            raise CheckFailed(f"the {' and the '.join(failed)} run failed its checks")
    finally:
        for run in runs:
            run.stop()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true",
                        help="run the whole transistor loop from preset codes with a phase error, not the two runs")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--trim", type=int, help="force the pump trim code (review R6, whole loop)")
    parser.add_argument("--suppress-at", type=int, help="suppress the replacement at this edge (review R5, whole loop)")
    parser.add_argument("--from", dest="finished", nargs=2, metavar=("FOLDER", "LOG"),
                        help="take the whole loop's figures from a finished run's loop.txt and loop.log in FOLDER, "
                             "with its codes from the bench's printout LOG, without running ngspice")
    args = parser.parse_args()
    if args.whole or args.finished or args.trim is not None or args.suppress_at is not None:
        return whole_run(args)
    if spice.corner_name() in WHOLE_CORNERS:
        print(f"loop: the whole transistor loop stands in for the two runs at {spice.corner_name()}", flush=True)
        return whole_run(args)
    return two_runs()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, logic.BenchError, ValueError, searches.OutOfRange,
            core_search.SearchError, CheckFailed) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
