#!/usr/bin/env python3
"""Replaced-edge curve of the ring's mux"""

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import divider  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# Window and reference placed from the ring's own next edge at the mux's ring input, as sel_gen places the
# window in the core. Offsets are the reference less that edge, so a positive offset is a late reference.
OFFSET_FIRST = -40e-12
OFFSET_STEP = 20e-12
OFFSET_COUNT = 7
WINDOW = (120e-12, 95e-12)   # opening before and close after the ring's edge, sel_gen's at ff
SETTLE = 2.5e-9          # the ring's start before the first window
LEAD = 0.4e-9            # least time from a pause to the edge that the next window replaces
AFTER = 1.6e-9           # run after each replaced edge, about five ring periods
EDGE = 11e-12            # tanh time constant of the sel and reference edges, 25 ps from 10 to 90 %
SEL_SWING = 0.3          # sel_gen's CML2 levels, one Vbe under vcc
REF_SWING = 0.35         # ref_buf's CML1 levels, from vcc
VBE = 0.85
TMAX = 5e-12
FREE_EDGES = 4           # ring edges before each window that give its free phase
PHASE_EDGES = 3          # ring edges after each window, past its memory, that give its new phase
PHASE_SKIP = 0.5e-9      # wait after the replaced edge before those edges


def stimulus_lines(vdd, resistor=divider.R500):
    """sel and reference sources whose edge times follow the DC sources vto, vtc, vtr and vtf, in ns."""
    window = "(tanh((time - v(to)*1e-9)/{e}) - tanh((time - v(tc)*1e-9)/{e}) - 1)".format(e=f"{EDGE:.3e}")
    ref = "(tanh((time - v(tr)*1e-9)/{e}) - tanh((time - v(tf)*1e-9)/{e}) - 1)".format(e=f"{EDGE:.3e}")
    sel_mid = vdd - VBE - SEL_SWING / 2
    ref_mid = vdd - REF_SWING / 2
    return [
        "* window and reference, their edge times set between runs",
        "vto to 0 1000",
        "vtc tc 0 1000",
        "vtr tr 0 1000",
        "vtf tf 0 1000",
        f"bselp selp_src 0 V = {sel_mid:.4f} + {SEL_SWING / 2:.4f}*{window}",
        f"bseln seln_src 0 V = {sel_mid:.4f} - {SEL_SWING / 2:.4f}*{window}",
        f"brefp refp_src 0 V = {ref_mid:.4f} + {REF_SWING / 2:.4f}*{ref}",
        f"brefn refn_src 0 V = {ref_mid:.4f} - {REF_SWING / 2:.4f}*{ref}",
        f"xrselp selp_src sel_p 0 {resistor}",
        f"xrseln seln_src sel_n 0 {resistor}",
        f"xrrefp refp_src ref_p 0 {resistor}",
        f"xrrefn refn_src ref_n 0 {resistor}",
    ]


def control_lines(stop, window, uic=False):
    """Control lines that replace one ring edge a window at each offset and write the waveforms."""
    lines = [
        ".control",
        "set wr_singlescale",
        f"stop when time > {SETTLE:.4e}",
        f"tran 1p {stop:.4e} 0 {TMAX:.1e}" + (" uic" if uic else ""),
        "let ring = v(n3n) - v(n3p)",
        f"meas tran ta when ring=0 rise=1 td={SETTLE - 1.5e-9:.4e}",
        f"meas tran tb when ring=0 rise=4 td={SETTLE - 1.5e-9:.4e}",
        "let period = (tb - ta) / 3",
        "let k = 0",
        f"while k < {OFFSET_COUNT}",
        "let ring = v(n3n) - v(n3p)",
        "let now = time[length(time) - 1]",
        "let t0 = now - 1.1e-9",
        "meas tran ta when ring=0 rise=1 td=$&t0",
        "meas tran tb when ring=0 rise=3 td=$&t0",
        "let period = (tb - ta) / 2",
        "meas tran tlast when ring=0 rise=last",
        f"let natural = tlast + (floor((now + {LEAD:.4e} - tlast) / period) + 1) * period",
        f"let to_ns = (natural - {window[0]:.4e}) * 1e9",
        f"let tc_ns = (natural + {window[1]:.4e}) * 1e9",
        f"let tr_ns = (natural + {OFFSET_FIRST:.4e} + k * {OFFSET_STEP:.4e}) * 1e9",
        "let tf_ns = tr_ns + 0.6",
        "alter vto $&to_ns",
        "alter vtc $&tc_ns",
        "alter vtr $&tr_ns",
        "alter vtf $&tf_ns",
        "echo replacement: $&k natural $&natural",
        f"let until = natural + {AFTER:.4e}",
        "delete all",
        "stop when time > $&until",
        "resume",
        "let k = k + 1",
        "end",
        "wrdata replacement.txt v(n3n)-v(n3p) v(ref_p)-v(ref_n) v(sel_p)-v(sel_n) v(n1p)-v(n1n)",
        ".endc",
        ".end",
    ]
    return lines


def run_length():
    return SETTLE + OFFSET_COUNT * (LEAD + 2 * AFTER)


def transistor_deck(band, vctrl, window=WINDOW):
    """The ring deck of the divider bench with the window and reference driven."""
    c = spice.corner()
    bias, bias_cells = divider.bias_lines()
    lines = [
        f"replaced edges, ring band {band} vctrl {vctrl:.4f}",
        spice.header(),
        spice.cells(bias_cells + divider.RING_CELLS),
        spice.include_spice("osc_ring.spice"),
        "vcc vcc 0 {vdd}",
        "vss vss 0 0",
        *bias,
        *divider.static_inputs(band, vctrl),
        *stimulus_lines(c["vdd"]),
        "xring vctrl band3 band2 band1 band0 ref_p ref_n sel_p sel_n vbn vbm vbx",
        "+ n1p n1n n2p n2n n3p n3n vcc vss osc_ring",
    ]
    for node in divider.RING_NODES:
        lines.append(f"xload_{node} {node} vss cap_cmim w={divider.LOAD_SIDE}e-6 l={divider.LOAD_SIDE}e-6 m=1")
    start = divider.bias_point()
    lines += [
        "ikick 0 n1p pulse(0 0.5m 0 10p 10p 20p 1)",
        ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in start.items()),
        ".options method=trap rshunt=1e9",
        *control_lines(run_length(), window),
    ]
    return "\n".join(lines) + "\n"


def behavioural_deck(params, vdd, window=WINDOW):
    """The behavioural oscillator with the same window and reference; params are osc_beh's."""
    lines = [
        "replaced edges, behavioural oscillator",
        spice.include_spice("behavioural/osc.spice"),
        f"vcc vcc 0 {vdd:.4f}",
        f"vctrl vctrl 0 {params['v0']:.6f}",
        "* the oscillator's inputs draw no current, so plain resistors stand in for the drivers",
        ".subckt rdrive a b sub",
        "r1 a b 500",
        ".ends rdrive",
        *stimulus_lines(vdd, "rdrive"),
        "xosc vctrl ref_p ref_n sel_p sel_n n1p n1n n2p n2n n3p n3n vcc 0 osc_beh "
        + " ".join(f"{name}={value:.6e}" for name, value in params.items()),
        f".ic v(xosc.vlag)={params['v0']:.6f}",
        ".options method=trap",
        *control_lines(run_length(), window, uic=True),
    ]
    return "\n".join(lines) + "\n"


def replacements(t, ring, ref, sel, n1):
    """Per window: the offset of the reference from the ring's own edge, and what the replacement did.

    ring is the mux's ring input (rising at the edge that a window replaces), ref the reference, sel
    the window and n1 the mux output. The ring's own edge is extrapolated from its free edges before
    the window opens, and its new phase from its edges once the replacement has died out, brought
    back a whole number of periods to the reference. Returns arrays offset (the reference less the
    ring's own edge), shift (the edge that the window rejects less the ring's own edge), phase (the
    new phase less the reference) and first (the mux output's first rising edge less the reference).
    """
    rises = measure.edges(t, ring)
    refs = measure.edges(t, ref)
    opens = measure.edges(t, sel)
    outs = measure.edges(t, n1)
    if refs.size == 0 or refs.size != opens.size:
        raise ValueError(f"{refs.size} reference edges in {opens.size} windows")
    rows = []
    for k, (r, opened) in enumerate(zip(refs, opens)):
        if not opened < r < opened + 0.4e-9:
            raise ValueError(f"reference edge {k} lies outside its window")
        before = rises[rises < opened][-FREE_EDGES:]
        following = opens[k + 1] if k + 1 < opens.size else np.inf
        after = rises[(rises > r + PHASE_SKIP) & (rises < following)][:PHASE_EDGES]
        if before.size < FREE_EDGES or after.size < PHASE_EDGES:
            raise ValueError(f"window {k}: {before.size} free ring edges before it and "
                             f"{after.size} after, need {FREE_EDGES} and {PHASE_EDGES}")
        period = float(np.mean(np.diff(before)))
        own = before[-1] + period * np.ceil((opened - before[-1]) / period)
        rejected = rises[(rises > opened) & (rises < own + period / 2)]
        late = after - r
        out = outs[outs > r - 20e-12]
        rows.append((r - own, rejected[0] - own if rejected.size else np.nan,
                     float(np.mean(late - period * np.round(late / period))),
                     float(out[0] - r) if out.size else np.nan))
    return tuple(np.array(column) for column in zip(*rows))


def curve(offset, phase, span=(-5e-12, 50e-12)):
    """Slope and intercept of the new phase against the offset within span."""
    keep = (offset >= span[0]) & (offset <= span[1])
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"{np.count_nonzero(keep)} replacements within the curve's span, need three")
    slope, intercept = np.polyfit(offset[keep], phase[keep], 1)
    return float(slope), float(intercept)


def calibrate(params, folder, tmax, target_error=2e-4, swing_error=5e-3, tries=6):
    """Stage time constant and state amplitude that give the behavioural ring the fitted rate and swing.

    Runs the oscillator alone at its v0, window shut, and scales both until the ring's period lies
    within target_error of 1/fa and its swing within swing_error of vsw. Both scale exactly with
    the stage time constant, so the rate converges in one or two runs. Returns params with them.
    """
    params = dict(params)
    params.setdefault("scale", 0.31)
    params.setdefault("amp", 0.58)
    for attempt in range(tries):
        lines = [
            "* behavioural oscillator alone",
            spice.include_spice("behavioural/osc.spice"),
            f"vcc vcc 0 {params['voff'] + 2.3:.6f}",
            f"vctrl vctrl 0 {params['v0']:.6f}",
            "vsel_p sel_p 0 1.5",
            "vsel_n sel_n 0 1.8",
            "vref_p ref_p 0 2.0",
            "vref_n ref_n 0 2.3",
            "xosc vctrl ref_p ref_n sel_p sel_n n1p n1n n2p n2n n3p n3n vcc 0 osc_beh "
            + " ".join(f"{name}={value:.8e}" for name, value in params.items()),
            f".ic v(xosc.vlag)={params['v0']:.6f}",
            ".options method=trap",
            ".control",
            f"tran 1p 25n 0 {tmax:.4e} uic",
            "let ring = v(n3p) - v(n3n)",
            "meas tran first when ring=0 rise=5 td=5n",
            "meas tran last when ring=0 rise=25 td=5n",
            "meas tran high max v(n3p) from=5n",
            "meas tran low min v(n3p) from=5n",
            "let period_ps = (last - first) / 20 * 1e12",
            "let swing_mv = (high - low) * 1e3",
            "echo calibration: period_ps = $&period_ps swing_mv = $&swing_mv",
            ".endc",
            ".end",
        ]
        text = spice.run("\n".join(lines) + "\n", folder, f"calibrate{attempt}")
        found = re.search(r"^calibration: period_ps = (\S+) swing_mv = (\S+)$", text, re.M)
        if not found:
            raise spice.SimulationError(f"the oscillator's calibration run {attempt} printed no period")
        period, swing = float(found.group(1)) * 1e-12, float(found.group(2)) * 1e-3
        target = 1.0 / params["fa"]
        if abs(period / target - 1) < target_error and abs(swing / params["vsw"] - 1) < swing_error:
            return params
        params["scale"] *= target / period
        params["amp"] *= swing / params["vsw"]
    raise spice.SimulationError(f"the behavioural ring's period {period * 1e12:.3f} ps and swing {swing * 1e3:.1f} mV "
                                f"did not reach {target * 1e12:.3f} ps and {params['vsw'] * 1e3:.1f} mV in {tries} runs")


def behavioural_sweep(params, vdd, folder, window=WINDOW):
    spice.run(behavioural_deck(params, vdd, window), folder, "replacement")
    return replacements(*read(folder))


def fit_mux(target, params, vdd, folder, tmax, window=WINDOW, span=(-5e-12, 50e-12), splits=(0.05, 0.45), steps=6):
    """split and skew that give the behavioural ring the core's replaced-edge curve, calibrated.

    target is the core's (slope, intercept) from curve(). The slope falls as split rises over
    splits, so split is found by bisection; skew then moves the intercept by a secant step.
    Returns the calibrated params and the behavioural curve.
    """
    folder = pathlib.Path(folder)
    lo, hi = splits
    runs = 0

    def attempt(split, skew):
        nonlocal runs
        runs += 1
        trial = calibrate(dict(params, split=split, skew=skew), folder / f"fit{runs}", tmax)
        offset, _, phase, _ = behavioural_sweep(trial, vdd, folder / f"fit{runs}", window)
        return trial, curve(offset, phase, span)

    # split from the slope
    for _ in range(steps):
        middle = (lo + hi) / 2
        _, (slope, _) = attempt(middle, 0.0)
        if slope > target[0]:
            lo = middle
        else:
            hi = middle
    split = (lo + hi) / 2

    # skew from the intercept, keeping the nearest of a few secant steps
    skews, intercepts = [0.0], []
    best = attempt(split, 0.0)
    intercepts.append(best[1][1])
    skew = target[1] - intercepts[0]
    for _ in range(3):
        trial, found = attempt(split, skew)
        if abs(found[1] - target[1]) < abs(best[1][1] - target[1]):
            best = trial, found
        if abs(found[1] - target[1]) < 0.3e-12 or found[1] == intercepts[-1]:
            break
        skews.append(skew)
        intercepts.append(found[1])
        skew += (target[1] - found[1]) * (skews[-1] - skews[-2]) / (intercepts[-1] - intercepts[-2])
    return best


def read(folder):
    data = spice.read_wrdata(pathlib.Path(folder) / "replacement.txt")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def print_sweep(run, offset, shift, phase, first):
    print(f"{run}: offset_ps  rejected_edge_shift_ps  new_phase_ps  first_mux_edge_ps")
    for o, s, p, f in zip(offset, shift, phase, first):
        print(f"{run}: {o * 1e12:9.1f}  {s * 1e12:22.2f}  {p * 1e12:12.2f}  {f * 1e12:17.2f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=6)
    parser.add_argument("--vctrl", type=float, default=1.2)
    parser.add_argument("--split", type=float, nargs="*", default=[])
    parser.add_argument("--fit", action="store_true")
    args = parser.parse_args()
    c = spice.corner()
    folder = spice.workdir("replacement") / f"b{args.band:02d}"
    spice.run(transistor_deck(args.band, args.vctrl), folder, "replacement")
    t, ring, ref, sel, n1 = read(folder)
    offset, shift, phase, first = replacements(t, ring, ref, sel, n1)
    print_sweep("transistor", offset, shift, phase, first)
    slope, intercept = curve(offset, phase)
    print(f"replacement: slope {slope:.3f}, new phase {intercept * 1e12:.2f} ps at zero offset")
    rises = measure.edges(t, ring)
    period = float(np.median(np.diff(rises[rises < 2.5e-9])))
    for split in args.split:
        params = dict(fa=1 / period, fb=0.0, fc=0.0, v0=args.vctrl, tau=2e-9, voff=0.02, vsw=0.3, split=split,
                      skew=0.0, vsel=0.05)
        params = calibrate(params, folder / f"split{split:.2f}", TMAX)
        result = behavioural_sweep(params, c["vdd"], folder / f"split{split:.2f}")
        print_sweep(f"split {split:.2f}", *result)
        slope, intercept = curve(result[0], result[2])
        print(f"split {split:.2f}: scale {params['scale']:.4f} amp {params['amp']:.4f} "
              f"slope {slope:.3f}, new phase {intercept * 1e12:.2f} ps at zero offset", flush=True)
    if args.fit:
        params = dict(fa=1 / period, fb=0.0, fc=0.0, v0=args.vctrl, tau=2e-9, voff=0.02, vsw=0.3, vsel=0.05)
        params, (slope, intercept) = fit_mux(curve(offset, phase), params, c["vdd"], folder / "fit", TMAX)
        print(f"fit: split {params['split']:.4f} skew {params['skew'] * 1e12:.2f} ps, slope {slope:.3f}, "
              f"new phase {intercept * 1e12:.2f} ps at zero offset", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"replacement: {error}", file=sys.stderr)
        sys.exit(1)
