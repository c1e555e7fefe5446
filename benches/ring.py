"""Ring oscillator bench"""

import argparse
import concurrent.futures
import sys
import time

import numpy as np

import divider
import measure
import searches
import spice

BANDS = range(16)
VCTRL = (0.6, 0.9, 1.2, 1.5, 1.8)
QUICK_BANDS = (0, 8, 15)
QUICK_VCTRL = (0.6, 1.2, 1.8)
SIGNOFF_VCTRL = (0.6, 1.8)
KV_BAND = 8
SETTLE = 2.5e-9
WINDOW = 3e-9
TMAX = 5e-12
LOAD_SIDE = 3.1  # cap_cmim side in um, about 15 fF
# vctrl step: band 8 from 0.1 V under to 0.1 V over the ladder midpoint, after the ring has settled
STEP_BAND = 8
STEP_SIZE = 0.2
STEP_AT = 4e-9
STEP_RUN = 20e-9         # after the step, about six of the first ring's 3 ns time constants
STEP_EDGE = 50e-12
# temperature check: bands picked at one end of the temperature range, run at the other
TEMPS = (-40.0, 125.0)
TEMP_BANDS = (0, 8, 15)

CELLS = ["bias_beta", "osc_tail", "osc_stage", "osc_mux", "osc_bank"]
BIAS = "xbias vbn vcc vss bias_beta"
RING_NODES = ("n1p", "n1n", "n2p", "n2n", "n3p", "n3n")

# Collector and emitter of every ring HBT that carries current. The stages' dummy collectors
# and the mux's idle reference pair (no current while the ring path is selected) are left out.
HBTS = {
    "xmux": [("n1n", "er"), ("n1p", "er"), ("n1n", "ex"), ("n1p", "ex"), ("er", "es")],
    "xstage2": [("n2n", "em"), ("n2p", "em"), ("n2n", "ex"), ("n2p", "ex")],
    "xstage3": [("n3n", "em"), ("n3p", "em"), ("n3n", "ex"), ("n3p", "ex")],
}

# tap_buf on stage 3 as the core loads it, in a run of its own on the ring run's waveforms
TAP_PORTS = "tap_in_p tap_in_n tap_out_p tap_out_n tap_vbn vcct vss"
TAP_HBTS = {
    "Q1": ("xtap.cn", "xtap.e"),
    "Q2": ("xtap.cp", "xtap.e"),
    "Q3": ("xtap.vcas", "xtap.fp"),
    "Q4": ("xtap.vcas", "xtap.fn"),
    "Q5": ("tap_out_n", "xtap.cn"),
    "Q6": ("tap_out_p", "xtap.cp"),
}
INJECTORS = 3
INJECTOR_DROP = 1.05      # the injectors' channels sit near the ilfd's rail, 1.45 V at tt
TAP_SIDE_LOAD = "10f"     # sel_retime's clock followers and the wiring, each side
PWL_POINTS = 6            # time-value pairs a deck line


# Measurements

def crossings(time_s, signal, rising=True):
    """Times where signal crosses zero in one direction, by linear interpolation."""
    time_s = measure._times("time", time_s, least=2)
    signal = measure._series("waveform", signal, least=2)
    measure._same_length(time=time_s, waveform=signal)
    if rising:
        index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.where((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time_s, signal, start=0.0):
    """Mean frequency in Hz from rising zero crossings after start; needs three or more."""
    time_s = measure._times("time", time_s, least=2)
    signal = measure._series("waveform", signal, least=2)
    measure._same_length(time=time_s, waveform=signal)
    keep = time_s >= start
    edges = crossings(time_s[keep], signal[keep])
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising crossings after {start:g} s, need three")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def swing(signal):
    """Peak-to-peak of one side."""
    signal = measure._series("signal", signal)
    return float(signal.max() - signal.min())


def band_overlap(ranges):
    """Least overlap in % of adjacent bands, each given as (f_low, f_high) in band order.

    The overlap of two bands is the shared span over the mean of the two facing ends,
    negative where a gap is left.
    """
    bands = np.asarray(ranges, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise ValueError("bands must be (f_low, f_high) pairs")
    if bands.shape[0] < 2:
        raise ValueError(f"{bands.shape[0]} bands, need two or more")
    if not np.all(np.isfinite(bands)):
        raise ValueError("a band end is NaN or infinite")
    if np.any(bands[:, 0] > bands[:, 1]):
        raise ValueError("a band's low end lies above its high end")
    worst = float("inf")
    for (low_a, high_a), (low_b, high_b) in zip(ranges, ranges[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        facing = 0.5 * (min(high_a, high_b) + max(low_a, low_b))
        worst = min(worst, 100.0 * shared / facing)
    return worst


def inner_points_outside(freqs_by_vctrl):
    """Indices of the inner vctrl points whose frequency lies outside those at the two ends."""
    freqs = measure._series("frequencies", freqs_by_vctrl, least=2)
    low, high = sorted((freqs[0], freqs[-1]))
    return [k for k in range(1, len(freqs) - 1) if not low <= freqs[k] <= high]


def tuning(freqs_by_vctrl):
    """Least of the two +-% spans of a band around its middle vctrl point."""
    measure._series("frequencies", freqs_by_vctrl, least=3)
    freqs = list(freqs_by_vctrl)
    middle = freqs[len(freqs) // 2]
    up = abs(max(freqs[-1], freqs[0]) - middle) / middle
    down = abs(middle - min(freqs[-1], freqs[0])) / middle
    return 100.0 * min(up, down)


def slope(x, y):
    """Least-squares slope."""
    x = measure._series("x", x, least=2)
    y = measure._series("y", y, least=2)
    measure._same_length(x=x, y=y)
    if np.all(x == x[0]):
        raise ValueError("x holds one value only")
    return float(np.polyfit(x, y, 1)[0])


def fractional_slopes(vctrl, freqs):
    """(1/f) df/dv in 1/V at each vctrl point, by central differences inside and one-sided at the ends."""
    vctrl = measure._series("vctrl", vctrl, least=3)
    freqs = measure._series("frequencies", freqs, least=3)
    measure._same_length(vctrl=vctrl, frequencies=freqs)
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl points must rise")
    if np.any(freqs <= 0):
        raise ValueError("a frequency is not positive")
    return np.gradient(freqs, vctrl) / freqs


def slope_spread_pct(slopes):
    """Largest departure of the fractional slopes from their mean, in % of the mean."""
    slopes = measure._series("slopes", slopes, least=2)
    mean = float(np.mean(slopes))
    if mean <= 0:
        raise ValueError(f"the mean fractional slope {mean:.3g} /V does not rise with vctrl")
    return float(100.0 * np.max(np.abs(slopes / mean - 1.0)))


def search_point_kv(vctrl, freqs, v_search):
    """df/dv in Hz/V at the search point, from the two vctrl points either side of it."""
    vctrl = measure._series("vctrl", vctrl, least=2)
    freqs = measure._series("frequencies", freqs, least=2)
    measure._same_length(vctrl=vctrl, frequencies=freqs)
    below, above = vctrl[vctrl < v_search], vctrl[vctrl > v_search]
    if below.size == 0 or above.size == 0:
        raise ValueError(f"no vctrl point on both sides of the search point {v_search} V")
    low, high = np.argmax(np.where(vctrl < v_search, vctrl, -np.inf)), np.argmin(np.where(vctrl > v_search, vctrl, np.inf))
    return float((freqs[high] - freqs[low]) / (vctrl[high] - vctrl[low]))


def frequency_track(time_s, signal):
    """Instantaneous frequency in Hz from each pair of rising zero crossings, at the pair's midpoint."""
    edges = crossings(time_s, signal)
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising crossings, need three")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def step_time_constant(times, freqs, t_step, rising=True):
    """Time in s from t_step for the frequency to cover 1 - 1/e of its move.

    The start is the mean before the step, the end the mean of the last quarter of the points
    after it. The move must go the way that rising gives and the end must be settled: the last
    quarter may spread by no more than a tenth of the move, the first half of the points
    after the step must reach the 1 - 1/e level, and the run must last four time constants
    after the step, else it is too short to give one.
    """
    times = measure._times("times", times, least=3)
    freqs = measure._series("frequencies", freqs, least=3)
    measure._same_length(times=times, frequencies=freqs)
    before, after = times < t_step, times >= t_step
    if before.sum() < 2 or after.sum() < 8:
        raise ValueError(f"{before.sum()} points before the step and {after.sum()} after, need 2 and 8")
    t_after, f_after = times[after], freqs[after]
    start = float(freqs[before].mean())
    tail = f_after[-max(2, len(f_after) // 4):]
    end = float(tail.mean())
    move = end - start
    if (move <= 0) if rising else (move >= 0):
        raise ValueError(f"the frequency moves by {move / 1e6:.2f} MHz, the wrong way for a "
                         f"{'rising' if rising else 'falling'} step")
    if np.ptp(tail) > 0.1 * abs(move):
        raise ValueError(f"the frequency is not settled at the end: its last points spread by "
                         f"{np.ptp(tail) / abs(move) * 100:.0f} % of the move")
    level = start + (1 - np.exp(-1)) * move
    crossed = np.where((f_after - level) * np.sign(move) >= 0)[0]
    if crossed.size == 0 or crossed[0] > len(f_after) // 2:
        raise ValueError("the frequency does not reach 1 - 1/e of its move in the first half of the run")
    k = crossed[0]
    if k == 0:
        tau = float(t_after[0] - t_step)
    else:
        t0, t1, f0, f1 = t_after[k - 1], t_after[k], f_after[k - 1], f_after[k]
        tau = float(t0 + (level - f0) * (t1 - t0) / (f1 - f0) - t_step)
    if t_after[-1] - t_step < 4 * tau:
        raise ValueError(f"the run lasts {(t_after[-1] - t_step) * 1e9:.2f} ns after the step, under four "
                         f"time constants of {tau * 1e9:.2f} ns")
    return tau


def temperature_margin_pct(cold, hot):
    """Least margin in % with which a band picked at one temperature reaches its target at the other.

    cold and hot are the band's frequencies at the lowest, middle and highest vctrl at the two ends
    of the temperature range. A band picked at one end runs at its middle vctrl there, so its target
    is that frequency; at the other end vctrl must bring the ring to it, so the target must lie
    within that end's lowest and highest frequency. The margin is the least distance of a target
    to the other end's limits, in % of the target, over both picks; negative where one is out of reach.
    """
    ends = []
    for name, triple in (("cold", cold), ("hot", hot)):
        triple = measure._series(f"{name} frequencies", triple, least=3)
        if triple.size != 3:
            raise ValueError(f"{name} needs three frequencies, lowest, middle and highest vctrl")
        if not (0 < triple[0] < triple[1] < triple[2]):
            raise ValueError(f"{name} frequencies must be positive and rise with vctrl")
        ends.append(triple)
    margins = []
    for picked, other in ((ends[0], ends[1]), (ends[1], ends[0])):
        target = picked[1]
        margins += [other[2] / target - 1.0, 1.0 - other[0] / target]
    return 100.0 * min(margins)


def least_vce(vce, devices):
    """(least Vce in V, device) over the samples of each device's column."""
    vce = np.asarray(vce, dtype=float)
    devices = list(devices)
    if vce.ndim != 2 or vce.shape[0] < 1:
        raise ValueError("Vce must be a table of samples by devices")
    if vce.shape[1] != len(devices) or not devices:
        raise ValueError(f"{vce.shape[1]} Vce columns for {len(devices)} devices")
    if not np.all(np.isfinite(vce)):
        raise ValueError("a Vce sample is NaN or infinite")
    lows = vce.min(axis=0)
    worst = int(np.argmin(lows))
    return float(lows[worst]), devices[worst]


# Deck

def code_bits(band):
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def ring_node(stage, name):
    """A ring node by its own name, or a node inside a stage instance."""
    return name if name in RING_NODES else f"xring.{stage}.{name}"


def deck(band, vctrl, kick=False, bias_point=None, step_to=None, temp=None):
    """The ring deck; bias_point, node voltages of the bias alone, starts it from them with 1 GOhm shunts.

    With step_to, vctrl steps from vctrl to step_to at STEP_AT and the run lasts STEP_RUN after it.
    With temp, the deck runs at that temperature in the corner's process and supplies.
    """
    c = spice.corner()
    vdd, vddl = c["vdd"], c["vddl"]
    bits = code_bits(band)
    vbe = 0.85  # CML2 high is one Vbe under vcc
    lines = [
        f"ring band {band} vctrl {vctrl}",
        spice.header(),
        "" if temp is None else f"* the temperature check's own temperature, after the corner's\n.temp {temp:g}",
        spice.cells(CELLS),
        spice.include_spice("osc_ring.spice"),
        "",
        "* supplies, the ring on its own source for its power",
        "vcc vcc 0 {vdd}",
        "vring vccr 0 {vdd}",
        "vss vss 0 0",
        BIAS,
        "",
        "* static inputs behind real source impedance",
        f"vctl vctl_src 0 {vctrl}" if step_to is None else
        f"vctl vctl_src 0 PWL(0 {vctrl} {STEP_AT:.4e} {vctrl} {STEP_AT + STEP_EDGE:.4e} {step_to})",
        "xrctl vctl_src vctrl vss rppd w=1e-6 l=2e-6 m=1 b=0",
    ]
    for name, bit in zip(("band3", "band2", "band1", "band0"), bits):
        lines += [f"v{name} {name}_src 0 {vddl * bit}",
                  f"xr{name} {name}_src {name} vss rppd w=1e-6 l=2e-6 m=1 b=0"]
    lines += [
        f"vseln seln_src 0 {vdd - vbe}",
        f"vselp selp_src 0 {vdd - vbe - 0.3}",
        "xrseln seln_src sel_n vss rppd w=1e-6 l=1.66e-6 m=1 b=0",
        "xrselp selp_src sel_p vss rppd w=1e-6 l=1.66e-6 m=1 b=0",
        f"vrefp refp_src 0 {vdd - 0.35}",
        "xrrefp refp_src ref_p vss rppd w=1e-6 l=1.66e-6 m=1 b=0",
        "xrrefn vcc ref_n vss rppd w=1e-6 l=1.66e-6 m=1 b=0",
        "",
        "xring vctrl band3 band2 band1 band0 ref_p ref_n sel_p sel_n vbn vbm vbx",
        "+ n1p n1n n2p n2n n3p n3n vccr vss osc_ring",
        "",
        "* tap_buf and out_buf input stand-ins",
    ]
    for node in RING_NODES:
        lines.append(f"xload_{node} {node} vss cap_cmim w={LOAD_SIDE}e-6 l={LOAD_SIDE}e-6 m=1")
    lines += [
        "",
        "* bias probes outside the ring",
        "vpu pu 0 1.5",
        "xpu pu vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u",
        "vpr pr 0 1",
        "xpr pr 0 0 rppd w=1e-6 l=1.66e-6 m=1 b=0",
        "",
        "* start the ring at once",
        "ikick 0 n1p pulse(0 0.5m 0 10p 10p 20p 1)" if kick else
        f".ic v(n1p)={vdd} v(n1n)={vdd - 0.35} v(n3p)={vdd - 0.35} v(n3n)={vdd}",
    ]
    if bias_point:
        lines += [".ic " + " ".join(f"v({node})={value:.5f}" for node, value in bias_point.items())]
    lines += [
        ".options method=trap" + (" rshunt=1e9" if bias_point else ""),
        f".tran 1p {SETTLE + WINDOW if step_to is None else STEP_AT + STEP_RUN} 0 {TMAX}",
        ".control",
        "run",
    ]
    vectors = [f"v({node})" for node in RING_NODES]
    for stage, pairs in HBTS.items():
        for collector, emitter in pairs:
            vectors.append(f"v({ring_node(stage, collector)})-v({ring_node(stage, emitter)})")
    vectors += ["i(vring)", "i(vcc)", "i(vpu)", "i(vpr)"]
    vectors += ["v(vbn)"]
    lines += [
        "wrdata ring.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl(name, node, time_s, values):
    """A PWL voltage source on node through the given points, a few to a line."""
    pairs = [f"{t:.6e} {v:.6f}" for t, v in zip(time_s, values)]
    lines = [f"{name} {node} 0 PWL("]
    lines += ["+ " + " ".join(pairs[k:k + PWL_POINTS]) for k in range(0, len(pairs), PWL_POINTS)]
    lines += ["+ )"]
    return lines


def tap_deck(data, temp=None):
    """tap_buf driven by stage 3 and vbn of a ring run's wrdata, loaded on out_p and out_n as in the core.

    Sources copy the ring's nodes, as ideal controlled sources would in the ring's own deck, but
    in a run of their own, so that tap_buf takes no part in the ring's operating point, whose
    convergence decides the ring's start.
    """
    c = spice.corner()
    time_s = data[:, 0]
    rising = np.concatenate(([True], np.diff(time_s) > 0))
    columns = data[rising, 1::2]
    time_s = time_s[rising]
    lines = [
        "tap_buf on the ring's stage 3",
        spice.header(),
        "" if temp is None else f"* the ring run's own temperature\n.temp {temp:g}",
        spice.cells(["tap_buf"]),
        "",
        "* stage 3 and the bias as the ring run gave them, tap_buf on a supply of its own",
        *pwl("vin_p", "tap_in_p", time_s, columns[:, 4]),
        *pwl("vin_n", "tap_in_n", time_s, columns[:, 5]),
        *pwl("vbias", "tap_vbn", time_s, columns[:, -1]),
        f"vcct vcct 0 {c['vdd']}",
        "vss vss 0 0",
        f"xtap {TAP_PORTS} tap_buf",
        "",
        "* the ilfd's injector gates and its own input wiring on out_p",
        f"vinj inj_channel 0 {c['vdd'] - INJECTOR_DROP:.4f}",
    ]
    lines += [f"xinj{k} inj_channel tap_out_p inj_channel vss sg13_hv_nmos w=7u l=0.45u ng=2 m=1 "
              "as=2.38p ad=1.33p ps=15.36u pd=7.76u" for k in range(1, INJECTORS + 1)]
    lines += [
        "xinj_wire tap_out_p vss cparasitic C=20f",
        "",
        "* sel_retime's clock followers and wiring",
        f"xload_p tap_out_p vss cparasitic C={TAP_SIDE_LOAD}",
        f"xload_n tap_out_n vss cparasitic C={TAP_SIDE_LOAD}",
        "",
        ".options method=trap",
        f".tran 1p {time_s[-1]:.6e} 0 {TMAX}",
        ".control",
        "run",
        "wrdata tap.txt " + " ".join(f"v({collector})-v({emitter})" for collector, emitter in TAP_HBTS.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tap_vce(folder, temp=None):
    """tap_buf's least Vce in V after SETTLE, with its device, on the ring run in folder."""
    spice.run(tap_deck(spice.read_wrdata(folder / "ring.txt"), temp), folder, "tap")
    data = spice.read_wrdata(folder / "tap.txt")
    keep = data[:, 0] >= SETTLE
    return least_vce(data[keep, 1::2], TAP_HBTS)


def run_point(folder, band, vctrl, step_to=None, temp=None):
    """Run one ring point into folder, trying its three starts in turn; returns the start used.

    An operating point with forced ring nodes can fail to converge; a current kick from the
    zero-state operating point starts the ring just as fast. Where both fail, as at ff, where
    the first Newton step from zero gives a NaN in an HBT's self-heating, the bias's own point
    as .ic with 1 GOhm shunts, as the divider bench starts, gives the operating point.
    """
    starts = (("forced nodes", dict), ("a kick", lambda: dict(kick=True)),
              ("a kick from the bias's own point", lambda: dict(kick=True, bias_point=divider.bias_point())))
    for index, (name, options) in enumerate(starts):
        try:
            spice.run(deck(band, vctrl, step_to=step_to, temp=temp, **options()), folder, "ring")
            return name
        except spice.SimulationError as error:
            if index == len(starts) - 1:
                raise
            print(f"band {band} vctrl {vctrl}: {error}; starting with {starts[index + 1][0]} instead", flush=True)


def simulate(band, vctrl, temp=None):
    folder = spice.workdir("ring") / (f"b{band:02d}_v{vctrl:.2f}" + ("" if temp is None else f"_t{temp:g}"))
    begun = time.time()
    run_point(folder, band, vctrl, temp=temp)
    elapsed = time.time() - begun
    data = spice.read_wrdata(folder / "ring.txt")
    time_s = data[:, 0]
    columns = data[:, 1::2]
    keep = time_s >= SETTLE
    nodes = columns[:, :6]
    hbt_count = sum(len(pairs) for pairs in HBTS.values())
    vce = columns[:, 6:6 + hbt_count]
    i_ring, i_bias, i_unit, i_res = (columns[:, 6 + hbt_count + k] for k in range(4))
    c = spice.corner()
    diff = nodes[:, 4] - nodes[:, 5]

    # stopped ring: a failed band point
    if len(crossings(time_s[keep], diff[keep])) < 3:
        return dict(band=band, vctrl=vctrl, temp=temp, stopped=True, seconds=elapsed)
    tap_low, tap_device = tap_vce(folder, temp)

    steps = np.gradient(time_s)[keep]
    result = dict(
        band=band,
        vctrl=vctrl,
        temp=temp,
        stopped=False,
        freq=frequency(time_s, diff, SETTLE),
        swing=min(swing(nodes[keep, k]) for k in range(6)),
        vce=float(vce[keep].min()),
        tap_vce=tap_low,
        tap_device=tap_device,
        power=-float(np.sum(i_ring[keep] * steps) / np.sum(steps)) * c["vdd"],
        bias_power=-float(i_bias[keep].mean()) * c["vdd"],
        tail_unit=-float(i_unit[keep].mean()),
        load_res=-1.0 / float(i_res[keep].mean()),
        seconds=elapsed,
    )
    edges = [crossings(time_s[keep], nodes[keep, 2 * k] - nodes[keep, 2 * k + 1]) for k in range(3)]
    result["delays"] = stage_delays(edges)
    return result


def vctrl_step(band, v_from, v_to):
    """The ring's frequency by period through a vctrl step.

    Returns times, frequencies, the time constant and tap_buf's least Vce with its device.
    """
    folder = spice.workdir("ring") / f"step_b{band:02d}"
    run_point(folder, band, v_from, step_to=v_to)
    data = spice.read_wrdata(folder / "ring.txt")
    time_s, nodes = data[:, 0], data[:, 1:13:2]
    keep = time_s >= SETTLE
    mids, freqs = frequency_track(time_s[keep], nodes[keep, 4] - nodes[keep, 5])
    return mids, freqs, step_time_constant(mids, freqs, STEP_AT, rising=v_to > v_from), tap_vce(folder)


def stage_delays(edges):
    """Mean delay of each stage in s from the rising crossings of the three outputs.

    Stage k+1 is driven by stage k's output; the mux is driven by stage 3 inverted,
    so its delay is taken from stage 3's falling crossing, half a period after its rising one.
    """
    n1, n2, n3 = (measure._times(f"stage {k + 1} edges", train, least=3) for k, train in enumerate(edges))
    period = np.mean(np.diff(n1))

    # check for missing edges
    for k, train in enumerate((n1, n2, n3)):
        spacing = np.diff(train)
        if np.any(spacing < 0.5 * period) or np.any(spacing > 1.5 * period):
            raise ValueError(f"stage {k + 1} edges are not one a period")

    def after(later, earlier):
        gaps = [np.min(later[later > t] - t) for t in earlier if np.any(later > t)]
        if len(gaps) < len(earlier) - 1:
            raise ValueError("edges of one stage stop before those of the stage driving it")
        if max(gaps) >= period:
            raise ValueError("a stage output misses an edge")
        return float(np.mean(gaps))

    d2 = after(n2, n1)
    d3 = after(n3, n2)
    d1 = period / 2 - d2 - d3
    return (d1, d2, d3)


def print_tap_least(points):
    """Print the least of tap_buf's Vce over (Vce, device, point) triples, with its device and point."""
    low, device, point = min(points, key=lambda p: p[0])
    print(f"ring: tap_buf's least Vce is {device}'s, at {point}")
    print(f"tap_buf_vce_min_v = {low:.3f}")


def main():
    spice.behind_loop()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--quick", action="store_true", help="three bands at three vctrl points")
    parser.add_argument("--bands", help="comma-separated band codes")
    parser.add_argument("--vctrl", help="comma-separated vctrl points in V, three or more, or two with --signoff")
    parser.add_argument("--signoff", action="store_true",
                        help="each band at the ladder ends, with the band figures alone")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    bands = QUICK_BANDS if args.quick else BANDS
    vctrls = QUICK_VCTRL if args.quick else VCTRL
    if args.signoff:
        vctrls = SIGNOFF_VCTRL
    if args.bands:
        bands = [int(b) for b in args.bands.split(",")]
    if args.vctrl:
        vctrls = sorted(float(v) for v in args.vctrl.split(","))
        least = 2 if args.signoff else 3
        if len(vctrls) < least:
            parser.error("--vctrl takes three or more points, or two or more with --signoff")
    points = [(band, v) for band in bands for v in vctrls]
    print(f"corner {spice.corner_name()}: {len(points)} transients, {args.jobs} at a time", flush=True)
    if args.signoff:
        print("ring: band ends only; make ring runs the tuning, K_v, swing and Vce figures, "
              "the temperature check and the vctrl step", flush=True)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, band, v): (band, v) for band, v in points}
        for future in concurrent.futures.as_completed(futures):
            r = future.result()
            results[(r["band"], r["vctrl"])] = r
            if r["stopped"]:
                print(f"band {r['band']:2d} vctrl {r['vctrl']:.2f}: ring stopped, {r['seconds']:.1f} s", flush=True)
                continue
            d1, d2, d3 = (1e12 * d for d in r["delays"])
            print(f"band {r['band']:2d} vctrl {r['vctrl']:.2f}: {r['freq'] / 1e9:.3f} GHz, "
                  f"swing {1e3 * r['swing']:.0f} mV, vce {r['vce']:.2f} V, "
                  f"delays {d1:.1f} {d2:.1f} {d3:.1f} ps, tap_buf vce {r['tap_vce']:.3f} V ({r['tap_device']}), "
                  f"{r['seconds']:.1f} s", flush=True)

    # report stopped points
    # A band's range is unknown once one of its points has stopped, so the band figures are
    # left out and the run fails.
    stopped = [point for point, r in sorted(results.items()) if r["stopped"]]
    if stopped:
        for band, v in stopped:
            print(f"stopped: band {band} vctrl {v:.2f}")
        print(f"stopped_points = {len(stopped)}")
        return 1

    # band figures
    every = list(results.values())
    taps = [(r["tap_vce"], r["tap_device"], f"band {r['band']} vctrl {r['vctrl']:.2f}") for r in every]
    by_band = {band: [results[(band, v)]["freq"] for v in vctrls] for band in bands}
    ranges = [(min(by_band[band]), max(by_band[band])) for band in bands]
    print(f"f_low_ghz = {min(r[0] for r in ranges) / 1e9:.3f}")
    print(f"f_high_ghz = {max(r[1] for r in ranges) / 1e9:.3f}")
    print(f"band_overlap_pct = {band_overlap(ranges):.2f}")
    if args.signoff:
        print_tap_least(taps)
        print(f"transient_s = {np.mean([r['seconds'] for r in every]):.1f}")
        return 0

    # inner points against the band ends
    # The sign-off run reads each band at its ladder ends alone, so an inner point that runs
    # outside them fails this run.
    outside = [(band, vctrls[k]) for band in bands for k in inner_points_outside(by_band[band])]
    for band, v in outside:
        print(f"ring: band {band} at vctrl {v:.2f} V runs outside its frequencies at the ladder ends", flush=True)
    print(f"inner_points_outside = {len(outside)}")

    tunings = [tuning(by_band[band]) for band in bands]
    kv_band = KV_BAND if KV_BAND in bands else bands[len(bands) // 2]
    middle = vctrls[len(vctrls) // 2]
    near = [v for v in vctrls if abs(v - middle) <= 0.31]
    if len(near) < 2:
        near = list(vctrls)
    kv = slope(near, [results[(kv_band, v)]["freq"] / 1e9 for v in near])
    reference = results[(kv_band, middle)]
    ir = 6 * reference["tail_unit"] * reference["load_res"]
    print(f"kv_ghz_per_v = {kv:.3f}")
    print(f"tuning_pct = {min(tunings):.2f}")

    # K_v at each band's search point, the ladder midpoint, from the points either side of it
    for band in bands:
        freqs = [results[(band, v)]["freq"] for v in vctrls]
        print(f"kv_band{band:02d}_ghz_per_v = {search_point_kv(vctrls, freqs, searches.V_MID) / 1e9:.4f}")

    # fractional tuning slope at each vctrl point on every eighth band
    for band in [b for b in bands if b % 8 == 0]:
        slopes = fractional_slopes(vctrls, [results[(band, v)]["freq"] for v in vctrls])
        print(f"ring: band {band} fractional slope " + ", ".join(
            f"{100 * s:.2f} %/V at {v:.2f} V" for v, s in zip(vctrls, slopes)))
        print(f"slope_spread_band{band:02d}_pct = {slope_spread_pct(slopes):.1f}")
    print(f"swing_min_mv = {1e3 * min(r['swing'] for r in every):.1f}")
    print(f"vce_min_v = {min(r['vce'] for r in every):.3f}")
    print(f"power_mw = {1e3 * reference['power']:.3f}")
    print(f"bias_power_mw = {1e3 * reference['bias_power']:.3f}")
    print(f"tail_unit_ua = {1e6 * reference['tail_unit']:.2f}")
    print(f"ir_mv = {1e3 * ir:.1f}")
    print(f"mux_delay_ps = {1e12 * reference['delays'][0]:.2f}")
    print(f"stage_delay_ps = {1e12 * 0.5 * (reference['delays'][1] + reference['delays'][2]):.2f}")
    print(f"transient_s = {np.mean([r['seconds'] for r in every]):.1f}")

    # temperature check: each band picked at one end of the temperature range must reach its target at the other
    temp_bands = [b for b in TEMP_BANDS if b in bands]
    if not temp_bands:
        print(f"ring: temperature check not run, since none of bands {', '.join(map(str, TEMP_BANDS))} is in this run")
    else:
        ends = (vctrls[0], searches.V_MID, vctrls[-1])
        points = [(b, v, t) for b in temp_bands for t in TEMPS for v in ends]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            checked = {(r["band"], r["vctrl"], r["temp"]): r for r in pool.map(lambda p: simulate(*p), points)}
        stopped = [p for p, r in checked.items() if r["stopped"]]
        if stopped:
            for band, v, t in stopped:
                print(f"stopped: band {band} vctrl {v:.4f} at {t:g} C")
            print(f"stopped_points = {len(stopped)}")
            return 1
        for (band, v, t), r in sorted(checked.items()):
            print(f"band {band:2d} vctrl {v:.4f} at {t:g} C: {r['freq'] / 1e9:.4f} GHz, "
                  f"tap_buf vce {r['tap_vce']:.3f} V ({r['tap_device']})", flush=True)
            taps.append((r["tap_vce"], r["tap_device"], f"band {band} vctrl {v:.4f} at {t:g} C"))
        margins = []
        for band in temp_bands:
            cold, hot = ([checked[(band, v, t)]["freq"] for v in ends] for t in TEMPS)
            margins.append(temperature_margin_pct(cold, hot))
            print(f"ring: band {band} at {TEMPS[0]:g} C " + "/".join(f"{f / 1e9:.4f}" for f in cold)
                  + f" GHz and at {TEMPS[1]:g} C " + "/".join(f"{f / 1e9:.4f}" for f in hot)
                  + f" GHz at vctrl {ends[0]:.2f}/{ends[1]:.4f}/{ends[2]:.2f} V, margin {margins[-1]:.2f} %")
        print(f"temp_margin_pct = {min(margins):.2f}")

    # the frequency's time constant after a vctrl step, which the loop gain needs well within a reference period
    v_from, v_to = searches.V_MID - STEP_SIZE / 2, searches.V_MID + STEP_SIZE / 2
    mids, freqs, tau, (tap_low, tap_device) = vctrl_step(STEP_BAND, v_from, v_to)
    print(f"ring: vctrl step in band {STEP_BAND}: tap_buf vce {tap_low:.3f} V ({tap_device})", flush=True)
    taps.append((tap_low, tap_device, f"the vctrl step in band {STEP_BAND}"))
    shown = [(t, f) for t, f in zip(mids, freqs) if t >= STEP_AT - 1e-9][::3]
    print(f"ring: band {STEP_BAND}, vctrl {v_from:.4f} to {v_to:.4f} V at {STEP_AT * 1e9:.1f} ns, frequency by period: "
          + ", ".join(f"{f / 1e9:.4f} GHz at {t * 1e9:.2f} ns" for t, f in shown))
    print(f"vctrl_tau_ns = {tau * 1e9:.3f}")
    print_tap_least(taps)
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
