"""Divider bench"""

import argparse
import concurrent.futures
import os
import re
import sys
import threading
import time

import numpy as np

from measure import _same_length, _series, _times
import held_point
import spice

BANDS = tuple(range(16))
QUICK_BANDS = (0, 8, 15)
SIGNOFF_BANDS = (0, 8, 15)
VCTRL_ENDS = (0.6, 1.8)
QUICK_OFFSET = 3.0
COUNT_BAND = 8
RATIOS = {0: 8, 1: 9, 2: 10}
TMAX = 6.7e-12
FREE_SETTLE = 8e-9
FREE_WINDOW = 16e-9
# Locks at tt settled within about 5 ns of the start, so the window begins at 10 ns. 12 ns holds 7 to
# 16 divided edges, over which an injection 0.5 % past the lock edge still drifts more than 0.02 cycle.
LOCK_TIME = 22e-9
LOCK_WINDOW = 12e-9
MARGIN_LIMIT = 9.0
COUNT_SETTLE = 25e-9
SWALLOW_AT = 52e-9
COUNT_TIME = 100e-9
INJECT_HIGH = 2.5
INJECT_LOW = 2.2
INJECT_EDGE = 50e-12
# The counter is held in reset through the operating point and released well before any count
RESET_RELEASE = 2e-9
# The count runs hold the reset over several divided clocks, to show the hold
COUNT_RELEASE = 8e-9
RELEASE_RAMP = 100e-12
LOAD_SIDE = 3.1  # cap_cmim side in um, about 15 fF, as the ring bench's tap_buf and out_buf stand-ins

# The core's own ring, free-running with the pump held, stepped through the sites in one run. The bias
# and the pump start on their operating point, so the ring, its tails and the ilfd settle within 20 ns.
CORE_CELLS = [
    "bias_beta", "osc_tail", "osc_mux", "osc_stage", "osc_bank",
    "tap_buf", "ilfd", "ilfd_bank", "cml2cmos", "tspc_div", "sel_gen", "sel_retime",
    "ref_buf", "pfd", "pump", "sampler", "out_buf",
]
CORE_LEVELS = ["osc_ring.spice", "divider.spice", "nipsy_core.spice"]
CORE_CODES = dict(trim=0, preset=64)
CORE_RAMP = 0.5e-9
CORE_RELEASE = 2e-9
# After the held start the core's ring drifts for about 70 ns while its tails and the ilfd's rail settle.
# A band step down settles within 2 ns, and a step up, which switches capacitance on, keeps a tail of
# about 5 ns at ss, so the sites step down but once.
CORE_WARMUP = 80e-9
CORE_BAND_SETTLE = 6e-9
CORE_BAND_UP_SETTLE = 30e-9
CORE_VCTRL_SETTLE = 20e-9   # four to five times the ring's lag behind vctrl
CORE_WINDOW = 8e-9          # five divided edges at the slowest band and corner
CORE_SETTLED_PCT = 0.1      # the two halves of a site's window may differ by this much
CORE_TMAX = 6.67e-12

RING_CELLS = ["osc_tail", "osc_stage", "osc_mux", "osc_bank"]
DIVIDER_CELLS = ["osc_tail", "ilfd_bank", "tap_buf", "ilfd", "cml2cmos", "tspc_div"]
RING_NODES = ("n1p", "n1n", "n2p", "n2n", "n3p", "n3n")
R500 = "rppd w=1e-6 l=1.66e-6 m=1 b=0"
UNIT = "sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u"


# Measurements

def crossings(time_s, signal, rising=True):
    """Times where signal crosses zero in one direction, by linear interpolation."""
    time_s = _times("time", time_s, least=2)
    signal = _series("waveform", signal, least=2)
    _same_length(time=time_s, waveform=signal)
    if rising:
        index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.where((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time_s, signal, start=0.0):
    """Mean frequency in Hz from rising zero crossings after start."""
    edges = crossings(time_s, signal)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising edges after {start:.3g} s, need at least 3 for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def lock_state(edges, injection_period, ratio=3, period_tolerance=1e-3, drift_limit=0.02):
    """Locked, phase drift and period ratio of divided edges against an injection period.

    Locked means the mean divided period is ratio injection periods and the edges keep
    one phase against the injection, drifting less than drift_limit of a divided period.
    """
    edges = _times("divided edges", edges, least=4)
    if not np.isfinite(injection_period) or injection_period <= 0:
        raise ValueError(f"injection period {injection_period!r} is not a positive time")
    period = ratio * injection_period
    phase = np.unwrap(2 * np.pi * (edges % period) / period) / (2 * np.pi)
    drift = float(phase.max() - phase.min())
    period_ratio = float(np.mean(np.diff(edges)) / period)
    locked = abs(period_ratio - 1) < period_tolerance and drift < drift_limit
    return locked, drift, period_ratio


def counts_between(clock_edges, pulse_edges):
    """Clock edges from each pulse edge up to the next."""
    clock_edges = _times("clock edges", clock_edges)
    pulse_edges = _times("pulse edges", pulse_edges, least=2)
    return [int(np.sum((clock_edges >= a) & (clock_edges < b))) for a, b in zip(pulse_edges, pulse_edges[1:])]


def release_count(clock_edges, pulse_edges, release):
    """Clock edges after the reset's release up to the first pulse, that pulse's own edge included."""
    clock_edges = _times("clock edges", clock_edges)
    pulse_edges = _times("pulse edges", pulse_edges)
    if not np.isfinite(release):
        raise ValueError(f"release {release!r} is not a time")
    later = pulse_edges[pulse_edges > release]
    if later.size == 0:
        raise ValueError("no pulse after the release")
    return int(np.sum((clock_edges > release) & (clock_edges <= later[0])))


def high_times(time_s, signal, level):
    """Durations of each whole high phase of signal against level."""
    signal = _series("waveform", signal, least=2)
    if not np.isfinite(level):
        raise ValueError(f"level {level!r} is not finite")
    rise = crossings(time_s, signal - level)
    fall = crossings(time_s, signal - level, rising=False)
    widths = []
    for t in rise:
        later = fall[fall > t]
        if len(later):
            widths.append(later[0] - t)
    return np.array(widths)


def duty(time_s, signal, level, start=0.0):
    """High share of whole cycles after start, from rising edge to rising edge."""
    time_s = _times("time", time_s, least=2)
    signal = _series("waveform", signal, least=2)
    _same_length(time=time_s, waveform=signal)
    keep = time_s >= start
    rise = crossings(time_s[keep], signal[keep] - level)
    widths = high_times(time_s[keep], signal[keep], level)
    if len(rise) < 3 or len(widths) < 2:
        raise ValueError(f"{len(rise)} rises and {len(widths)} whole high phases after {start:.3g} s, "
                         "need 3 and 2 for a duty")
    n = min(len(widths), len(rise) - 1)
    return float(np.sum(widths[:n]) / (rise[n] - rise[0]))


def lock_margin(locked_at, first=3.0, step=3.0, limit=15.0, resolution=0.75):
    """Largest offset in % that still locks, searched outward from first.

    locked_at(offset) runs one lock test. Steps out by step until a test fails or limit is
    reached, then halves the gap down to resolution. Returns 0 where even a small offset fails.
    """
    if not first <= limit:
        raise ValueError(f"first offset {first!r} lies above the limit {limit!r}, no lock test to run")
    if not step > 0 or not resolution > 0:
        raise ValueError(f"step {step!r} and resolution {resolution!r} must be positive")
    good, bad = 0.0, None
    offset = first
    while offset <= limit:
        if locked_at(offset):
            good = offset
            offset += step
        else:
            bad = offset
            break
    if bad is None:
        return good
    while bad - good > resolution:
        middle = 0.5 * (good + bad)
        if locked_at(middle):
            good = middle
        else:
            bad = middle
    return good


def search_below(locked_at, bad, first=3.0, resolution=1.5):
    """Largest offset under a failed one that still locks: first, then halving; 0 where first fails."""
    if not first < bad:
        raise ValueError(f"failed offset {bad!r} must lie above the first offset {first!r}")
    if not resolution > 0:
        raise ValueError(f"resolution {resolution!r} must be positive")
    if not locked_at(first):
        return 0.0
    good = first
    while bad - good > resolution:
        middle = 0.5 * (good + bad)
        if locked_at(middle):
            good = middle
        else:
            bad = middle
    return good


def least_margin(sites, locked_at, first=3.0, limit=9.0, resolution=1.5, jobs=1):
    """Least lock margin in % over sites, and what was found at each site.

    locked_at(site, offset) runs one lock test. The first site is searched below limit. Every
    later site is tried once at the least margin so far, and searched below it only where it
    fails there, so a site that cannot lower the result costs one test. Each site's entry is
    (margin, exact); exact is False where the site locked at the least margin and was not
    searched further. Sites are best given tightest first.
    """
    sites = list(sites)
    if not sites:
        raise ValueError("no sites to search")
    if len(set(sites)) != len(sites):
        raise ValueError("a site is given twice")
    if not first < limit:
        raise ValueError(f"first offset {first!r} must lie under the limit {limit!r}")
    found = {}

    # search the first site
    head = sites[0]
    found[head] = (search_below(lambda offset: locked_at(head, offset), limit, first, resolution), True)
    least = found[head][0]

    # try the others at the least margin
    rest = sites[1:]
    if least > 0 and rest:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            held = list(pool.map(lambda site: locked_at(site, least), rest))
    else:
        held = [False] * len(rest)

    # search those that fail, one at a time
    for site, locks in zip(rest, held):
        if locks:
            found[site] = (least, False)
        elif least == 0:
            found[site] = (0.0, False)
        elif least < found[head][0] and locked_at(site, least):
            found[site] = (least, False)
        else:
            found[site] = (search_below(lambda offset: locked_at(site, offset), least, first, resolution), True)
            least = min(least, found[site][0])
    return least, found


def supply_power(time_s, current, supply, start=0.0):
    """Mean power in W drawn through a 0 V meter after start, the time average of current times supply."""
    time_s = _times("time", time_s, least=2)
    current = _series("meter current", current, least=2)
    _same_length(time=time_s, current=current)
    if not np.isfinite(supply) or supply <= 0:
        raise ValueError(f"supply {supply!r} is not a positive voltage")
    keep = time_s >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than 2 samples after {start:.3g} s")
    span = time_s[keep][-1] - time_s[keep][0]
    mean = float(np.trapezoid(current[keep], time_s[keep]) / span)
    if mean < 0:
        raise ValueError(f"mean meter current {mean:.3g} A is negative: the meter is wired backwards")
    return supply * mean


def tracking(ratios):
    """Worst deviation in % of 3 f_ilfd / f_ring from 1."""
    ratios = _series("rate ratios", ratios)
    return float(100.0 * np.max(np.abs(ratios - 1.0)))


def site_schedule(sites, start=CORE_WARMUP, band_settle=CORE_BAND_SETTLE, band_up_settle=CORE_BAND_UP_SETTLE,
                  vctrl_settle=CORE_VCTRL_SETTLE, window=CORE_WINDOW):
    """(step, window start, window end) for each (band, vctrl) site in turn, the first from start.

    A site settles after its step for the longest that applies: vctrl_settle where vctrl changed,
    band_up_settle where the band code rose and band_settle where it fell.
    """
    sites = list(sites)
    if not sites:
        raise ValueError("no sites to schedule")
    if len(set(sites)) != len(sites):
        raise ValueError("a site is given twice")
    if not (start >= 0 and band_settle > 0 and band_up_settle > 0 and vctrl_settle > 0 and window > 0):
        raise ValueError("times must be positive")
    rows, at, before = [], start, None
    for band, vctrl in sites:
        step = at
        if before is not None:
            settle = [vctrl_settle] if vctrl != before[1] else []
            if band > before[0]:
                settle.append(band_up_settle)
            elif band < before[0]:
                settle.append(band_settle)
            at += max(settle)
        rows.append((step, at, at + window))
        at += window
        before = (band, vctrl)
    return rows


def settled_rate(time_s, signal, begin, end, tolerance_pct=CORE_SETTLED_PCT):
    """Rate in Hz over a window from rising crossings; fails where its two halves differ by more than tolerance_pct."""
    if not end > begin:
        raise ValueError(f"window {begin!r} to {end!r} is empty")
    middle = 0.5 * (begin + end)
    edges = crossings(time_s, signal)
    halves = []
    for a, b in ((begin, middle), (middle, end)):
        inside = edges[(edges >= a) & (edges <= b)]
        if len(inside) < 3:
            raise ValueError(f"{len(inside)} rising edges from {a:.4g} to {b:.4g} s, need at least 3")
        halves.append((len(inside) - 1) / (inside[-1] - inside[0]))
    spread = 100.0 * abs(halves[1] / halves[0] - 1.0)
    if spread > tolerance_pct:
        raise ValueError(f"the rate is not settled from {begin:.4g} to {end:.4g} s: its halves differ by "
                         f"{spread:.3f} %, over {tolerance_pct} %")
    inside = edges[(edges >= begin) & (edges <= end)]
    return (len(inside) - 1) / (inside[-1] - inside[0])


# Decks

def code_bits(band):
    return [(band >> bit) & 1 for bit in (3, 2, 1, 0)]


def bias_lines():
    """bias_beta where it is built; else a unit diode on a bench current source."""
    if (spice.ROOT / "build/netlist/bias_beta.spice").exists() or "SIGNOFF_NETLIST" in os.environ:
        return ["xbias vbn vcc vss bias_beta"], ["bias_beta"]
    return ["ibn vcc vbn 100u", f"xbn vbn vbn vss vss {UNIT}"], []


_BIAS_POINT = {}
_BIAS_LOCK = threading.Lock()


def bias_point():
    """Node voltages of the bias on its own, to start the divider decks from."""
    with _BIAS_LOCK:
        if not _BIAS_POINT:
            bias, bias_cells = bias_lines()
            deck = "\n".join([
                "bias point", spice.header(), spice.cells(bias_cells), "vcc vcc 0 {vdd}", "vss vss 0 0", *bias,
                f"xload vbn_load vbn vss vss {UNIT}", "vload vcc vbn_load 0", ".control", "op",
                "print all", ".endc", ".end"]) + "\n"
            text = spice.run(deck, spice.workdir("divider") / "bias", "bias")
            for name, value in re.findall(r"^(vbn|xbias\.\w+) = (\S+)$", text, re.M):
                _BIAS_POINT[name] = float(value)
    return _BIAS_POINT


def static_inputs(band, vctrl):
    vddl = spice.corner()["vddl"]
    lines = [f"vctl vctl_src 0 {vctrl}", "xrctl vctl_src vctrl vss rppd w=1e-6 l=2e-6 m=1 b=0"]
    for name, bit in zip(("band3", "band2", "band1", "band0"), code_bits(band)):
        lines += [f"v{name} {name}_src 0 {vddl * bit}",
                  f"xr{name} {name}_src {name} vss rppd w=1e-6 l=2e-6 m=1 b=0"]
    return lines


def divider_deck(band, vctrl, injection=None, ratio=2, swallow=False, tstop=LOCK_TIME, release=RESET_RELEASE,
                 meters=False):
    """Divider on its own supply source; injection in Hz drives tap_buf, None holds it balanced.

    meters puts tap_buf and the ilfd each on a 0 V meter from the divider supply.
    """
    c = spice.corner()
    vddl = c["vddl"]
    bias, bias_cells = bias_lines()
    lines = [
        f"divider band {band} vctrl {vctrl} injection {injection}",
        spice.header(),
        f".include {spice.STDCELL}",
        spice.cells(bias_cells + DIVIDER_CELLS),
        spice.include_spice("divider.spice"),
        "vcc vcc 0 {vdd}",
        "vdiv vccd 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "vss vss 0 0",
        *bias,
        *static_inputs(band, vctrl),
        "xtail vctrl vbn vbm vbx vcc vss osc_tail",
        "",
        "* ring phase: clock with real edges behind 500 ohm",
    ]
    if injection:
        period = 1.0 / injection
        high = 0.5 * period - INJECT_EDGE
        lines += [
            f"vinp inp_src 0 pulse({INJECT_LOW} {INJECT_HIGH} 0 {INJECT_EDGE} {INJECT_EDGE} {high} {period})",
            f"vinn inn_src 0 pulse({INJECT_HIGH} {INJECT_LOW} 0 {INJECT_EDGE} {INJECT_EDGE} {high} {period})",
        ]
    else:
        middle = 0.5 * (INJECT_HIGH + INJECT_LOW)
        lines += [f"vinp inp_src 0 {middle}", f"vinn inn_src 0 {middle}"]
    lines += [f"xrinp inp_src in_p vss {R500}", f"xrinn inn_src in_n vss {R500}", ""]

    lines.append("* codes")
    for name, bit in (("ratio1", ratio >> 1), ("ratio0", ratio & 1)):
        lines += [f"v{name} {name}_src 0 {vddl * bit}", f"xr{name} {name}_src {name} vss {R500}"]
    if swallow:
        lines.append(f"vswallow swallow_src 0 pulse(0 {vddl} {SWALLOW_AT} 100p 100p 10n 1)")
    else:
        lines.append("vswallow swallow_src 0 0")
    lines += [f"xrswallow swallow_src swallow vss {R500}"]
    lines += [f"vreset reset_src 0 pwl(0 {vddl} {release} {vddl} {release + RELEASE_RAMP} 0)",
              f"xrreset reset_src div_reset vss {R500}", ""]

    if meters:
        # Same instances as divider and divider_front, with tap_buf and the ilfd on meters
        lines += [
            "vtap vccd vcc_tap 0",
            "vilfd vccd vcc_ilfd 0",
            "xtap in_p in_n clk_p clk_n vbn vcc_tap vss tap_buf",
            "xilfd clk_p vbm vbx div_p div_n n1p n1n n2p n2n n3p n3n vcc_ilfd vss ilfd",
            *[f"xbank{k} n{k}p n{k}n band3 band2 band1 band0 vss ilfd_bank" for k in (1, 2, 3)],
            "xconv div_p div_n div_cmos vbn vccd vddl vss cml2cmos",
            "xcount div_cmos ratio1 ratio0 swallow div_reset pulse vddl vss tspc_div",
            "",
        ]
        probes = "v(div_p)-v(div_n) v(div_cmos) v(pulse) i(vdiv) i(vtap) i(vilfd)"
    else:
        lines += [
            "xdiv in_p in_n vbm vbx vbn band3 band2 band1 band0 ratio1 ratio0 swallow div_reset",
            "+ div_p div_n clk_p clk_n div_cmos pulse vccd vddl vss divider",
            "",
        ]
        probes = "v(div_p)-v(div_n) v(div_cmos) v(pulse) i(vdiv)"
    lines += [
        "* sel_retime input pairs and controller inputs",
        "xsel1 sel_c1 clk_p sel_e1 vss npn13G2 Nx=1",
        "xsel2 sel_c2 clk_n sel_e1 vss npn13G2 Nx=1",
        f"xsel3 sel_e1 vbn vss vss {UNIT}",
        "xsel4 sel_c3 div_p sel_e2 vss npn13G2 Nx=1",
        "xsel5 sel_c4 div_n sel_e2 vss npn13G2 Nx=1",
        f"xsel6 sel_e2 vbn vss vss {UNIT}",
        "vsel sel_c1 0 {vdd}",
        "vsel2 sel_c2 0 {vdd}",
        "vsel3 sel_c3 0 {vdd}",
        "vsel4 sel_c4 0 {vdd}",
        "xctl1 ctl1 div_cmos vddl vss sg13g2_inv_1",
        "xctl2 ctl2 pulse vddl vss sg13g2_inv_1",
        "",
        "* Start from the bias's own point, and shunt every node: the op from zero runs",
        "* into a NaN in the bias's HBTs.",
        ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in bias_point().items()),
        ".options method=trap rshunt=1e9",
        f".tran 1p {tstop} 0 {TMAX}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata divider.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def core_ports(held_high):
    """The core's code ports in the order of its .subckt line, band bits on their registers, the rest tied."""
    ports = [f"band{bit}" for bit in (3, 2, 1, 0)]
    fixed = dict(trim=(6, CORE_CODES["trim"]), strim=(6, 32), preset=(7, CORE_CODES["preset"]))
    for name, (width, value) in fixed.items():
        ports += ["code_high" if (value >> bit) & 1 else "code_low" for bit in reversed(range(width))]
    levels = dict(ratio1=1, ratio0=0, swallow=0, delay1=0, delay0=0, suppress=0, loop_hold=0, div_reset=0)
    levels.update({name: 1 for name in held_high})
    ports += ["code_high" if levels[name] else "code_low" for name in levels]
    return ports


def core_deck(sites, held, schedule):
    """The whole core, ring free-running (suppress high, pump held), stepped through the sites.

    held, node voltages of bias_beta and the pump from held_point, pulls both onto their operating
    point until CORE_RELEASE. Band registers step through kit buffers, vctrl is forced through 50 ohm.
    schedule, from site_schedule, gives each site's step.
    """
    c = spice.corner()
    vddl = c["vddl"]
    stop = schedule[-1][2]

    def pwl(levels):
        points = [(0.0, levels[0])]
        for (step, _, _), before, after in zip(schedule[1:], levels, levels[1:]):
            if after != before:
                points += [(step, before), (step + 100e-12, after)]
        return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"

    lines = [
        f"core ring at {len(sites)} sites",
        spice.header(),
        f".include {spice.STDCELL}",
        spice.cells(CORE_CELLS),
        spice.include_spice(*CORE_LEVELS),
        f"vcc vcc 0 PWL(0 0 {CORE_RAMP:.3e} {c['vdd']})",
        f"vddl vddl 0 PWL(0 0 {CORE_RAMP:.3e} {vddl})",
        f"vreg vreg 0 PWL(0 0 {CORE_RAMP:.3e} {vddl})",
        "* reference held low, replacement suppressed, pump held",
        "vref ref_src 0 0",
        "xrsrc ref_src ref_in 0 rppd w=10e-6 l=1.6e-6 m=1 b=0",
        "xtie_high code_high vreg 0 sg13g2_tiehi",
        "xtie_low code_low vreg 0 sg13g2_tielo",
        "* band registers and vctrl stepped through the sites",
    ]
    for bit in (3, 2, 1, 0):
        levels = [vddl * ((band >> bit) & 1) for band, _ in sites]
        lines += [f"vband{bit}_reg band{bit}_reg 0 {pwl(levels)}",
                  f"xreg_band{bit} band{bit} band{bit}_reg vreg 0 sg13g2_buf_1"]
    lines += [f"vpre vpre 0 {pwl([vctrl for _, vctrl in sites])}",
              "xrpre vpre xcore.vctrl 0 rppd w=10e-6 l=1.6e-6 m=1 b=0",
              "* core, clk_out into the serializer's 150 fF a side, flags into kit buffers",
              "xcore ref_in clk_out_p clk_out_n " + " ".join(core_ports(("suppress", "loop_hold")))
              + " early ref_first in_window above_preset pulse vcc vddl 0 nipsy_core",
              "xcload_p clk_out_p 0 cap_cmim w=10e-6 l=10e-6",
              "xcload_n clk_out_n 0 cap_cmim w=10e-6 l=10e-6"]
    lines += [f"xflag_{port} {port}_seen {port} vreg 0 sg13g2_buf_1"
              for port in ("early", "ref_first", "in_window", "above_preset", "pulse")]
    lines += [f".ic v(xcore.vctrl)={sites[0][1]:.4f} v(xcore.xpump.xc1.1)={sites[0][1]:.4f}",
              "* bias_beta and the pump pulled onto their operating point until the release",
              *held_point.force_lines(held, ramp=CORE_RAMP, release=CORE_RELEASE, skip=("xpump.xc1.1",)),
              ".options method=trap",
              ".control",
              "set wr_singlescale",
              "save v(xcore.n3p) v(xcore.n3n) v(xcore.div_p) v(xcore.div_n)",
              f"tran 1e-12 {stop:.6e} 0 {CORE_TMAX:.4e} uic",
              "wrdata core.txt v(xcore.n3p)-v(xcore.n3n) v(xcore.div_p)-v(xcore.div_n)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# Runs

def core_site(time_s, ring, divided, begin, end):
    """The core ring's rate in Hz over a window, and whether its own ilfd held lock on it there.

    The ilfd holds lock where every divided period spans exactly three ring edges. Where it slips,
    its beat moves the ring's rate, so the mean is given and the rate is not required to have settled.
    """
    keep = (time_s >= begin) & (time_s <= end)
    edges = crossings(time_s[keep], divided[keep])
    rising = crossings(time_s[keep], ring[keep])
    if len(rising) < 3:
        raise ValueError(f"{len(rising)} ring edges from {begin:.4g} to {end:.4g} s, need at least 3")
    mean = (len(rising) - 1) / (rising[-1] - rising[0])
    locked = len(edges) >= 4 and all(count == 3 for count in counts_between(rising, edges))
    if not locked:
        return mean, False
    return settled_rate(time_s, ring, begin, end), True


def core_rates(sites, folder=None, warmup=CORE_WARMUP):
    """The core's own ring rate in Hz at each site and whether its ilfd held lock there, from one run,
    and the run's time in s."""
    sites = list(sites)
    folder = folder or spice.workdir("divider") / "core"
    held = held_point.held_point(folder / "held", CORE_CODES, sites[0][1])
    schedule = site_schedule(sites, start=warmup)
    data, seconds = timed_run(core_deck(sites, held, schedule), folder, "core")
    rates = {}
    for site, (_, begin, end) in zip(sites, schedule):
        rates[site] = core_site(data[:, 0], data[:, 1], data[:, 2], begin, end)
    return rates, seconds


def timed_run(deck, folder, name):
    begun = time.time()
    spice.run(deck, folder, name)
    return spice.read_wrdata(folder / f"{name}.txt"), time.time() - begun


def free_running(band, vctrl):
    folder = spice.workdir("divider") / f"free_b{band:02d}_v{vctrl:.2f}"
    data, seconds = timed_run(divider_deck(band, vctrl, tstop=FREE_SETTLE + FREE_WINDOW), folder, "divider")
    time_s = data[:, 0]
    keep = time_s >= FREE_SETTLE
    current = -float(np.mean(data[keep, 4]))
    return frequency(time_s, data[:, 1], FREE_SETTLE), current, seconds


def lock_run(band, vctrl, injection):
    folder = spice.workdir("divider") / f"lock_b{band:02d}_v{vctrl:.2f}_f{injection / 1e9:.4f}"
    data, seconds = timed_run(divider_deck(band, vctrl, injection), folder, "divider")
    time_s = data[:, 0]
    edges = crossings(time_s, data[:, 1])
    locked, drift, period_ratio = lock_state(edges[edges >= LOCK_TIME - LOCK_WINDOW], 1.0 / injection)
    vddl = spice.corner()["vddl"]
    share = cmos_duty(time_s, data[:, 2], 0.5 * vddl, LOCK_TIME - LOCK_WINDOW)
    return dict(locked=locked, drift=drift, period_ratio=period_ratio, duty=share, seconds=seconds)


def cmos_duty(time_s, signal, level, start):
    """duty() of cml2cmos's output, or None where it never crosses level after start: it does not switch."""
    time_s = _times("time", time_s, least=2)
    signal = _series("waveform", signal, least=2)
    _same_length(time=time_s, waveform=signal)
    later = signal[time_s >= start]
    if later.size and (np.all(later < level) or np.all(later > level)):
        return None
    return duty(time_s, signal, level, start)


def power_run(band, vctrl, injection):
    """tap_buf and ilfd power in W, locked to injection, over the lock window."""
    folder = spice.workdir("divider") / f"power_b{band:02d}_v{vctrl:.2f}"
    data, seconds = timed_run(divider_deck(band, vctrl, injection, meters=True), folder, "divider")
    supply = spice.corner()["vdd"]
    start = LOCK_TIME - LOCK_WINDOW
    return dict(tap_buf=supply_power(data[:, 0], data[:, 5], supply, start),
                ilfd=supply_power(data[:, 0], data[:, 6], supply, start), seconds=seconds)


def count_run(vctrl, injection, ratio):
    folder = spice.workdir("divider") / f"count_r{ratio}"
    data, seconds = timed_run(divider_deck(COUNT_BAND, vctrl, injection, ratio, swallow=True, tstop=COUNT_TIME,
                                           release=COUNT_RELEASE), folder, "divider")
    time_s = data[:, 0]
    level = 0.5 * spice.corner()["vddl"]

    # Hold and first count after the release. A clock edge during the release ramp may or may
    # not be taken, so the count starts once the reset is fully low.
    held = time_s < COUNT_RELEASE
    held_clocks = int(np.sum(crossings(time_s[held], data[held, 2] - level) > 0))
    held_pulse = float(np.max(data[held, 3]))
    first = release_count(crossings(time_s, data[:, 2] - level), crossings(time_s, data[:, 3] - level),
                          COUNT_RELEASE + RELEASE_RAMP)

    keep = time_s >= COUNT_SETTLE
    clock = crossings(time_s[keep], data[keep, 2] - level)
    pulses = crossings(time_s[keep], data[keep, 3] - level)
    widths = high_times(time_s[keep], data[keep, 3], level)
    period = float(np.mean(np.diff(clock))) if len(clock) > 2 else float("nan")
    return dict(counts=counts_between(clock, pulses), pulses=pulses, widths=widths / period, seconds=seconds,
                held_clocks=held_clocks, held_pulse=held_pulse, first=first, level=level)


def counter_ok(result, modulus):
    """Every count is modulus but exactly one after the swallow edge, one short; pulses one clock wide."""
    counts = result["counts"]
    before = [n for n, t in zip(counts, result["pulses"]) if t < SWALLOW_AT]
    short = [n for n in counts if n != modulus]
    widths = result["widths"]
    full = len(before) >= 2 and all(n == modulus for n in before)
    swallowed = short == [modulus - 1]
    single = len(widths) > 0 and bool(np.all((widths > 0.8) & (widths < 1.2)))
    return full, swallowed, single


def site_order(bands, vctrls):
    """Sites for the core run: every band from the highest code down at the highest vctrl, then again
    at the lowest, so that vctrl steps once and the band code rises once."""
    low, high = vctrls
    return [(band, high) for band in reversed(bands)] + [(band, low) for band in reversed(bands)]


def main():
    spice.behind_loop()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--quick", action="store_true", help="bands 0, 8 and 15, lock at 3 %% only")
    parser.add_argument("--signoff", action="store_true",
                        help="bands 0, 8 and 15, least margin only, no free-running, power or counter runs")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--skip", default="", help="comma-separated steps to leave out: power, lock, count")
    args = parser.parse_args()
    skip = set(filter(None, args.skip.split(",")))
    bands = QUICK_BANDS if args.quick else BANDS
    if args.signoff:
        bands = SIGNOFF_BANDS
        skip |= {"power", "count"}
    extremes = VCTRL_ENDS
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
    seconds = []
    print(f"corner {spice.corner_name()}, {args.jobs} runs at a time", flush=True)

    # The core's own ring at each site, beside the ilfd's own rate outside sign-off
    points = site_order(bands, extremes)
    core = pool.submit(core_rates, points)
    free = {} if args.signoff else dict(zip(points, pool.map(lambda p: free_running(*p), points)))
    core_sites, core_seconds = core.result()
    seconds.append(core_seconds)
    print(f"core run: {len(points)} sites, {core_seconds:.1f} s", flush=True)
    ring = {p: rate for p, (rate, _) in core_sites.items()}
    slipping = [p for p, (_, locked) in core_sites.items() if not locked]
    ratios = []
    for p in points:
        line = f"band {p[0]:2d} vctrl {p[1]:.2f}: core ring {ring[p] / 1e9:.4f} GHz"
        if p in slipping:
            line += " (mean, the ilfd slips in the core)"
        if p in free:
            f_free, _current, run_s = free[p]
            seconds.append(run_s)
            ratios.append(3 * f_free / ring[p])
            line += f", ilfd {f_free / 1e9:.4f} GHz, 3 f_ilfd / f_ring {ratios[-1]:.4f}, {run_s:.1f} s"
        print(line, flush=True)
    print(f"core_slipping_sites = {len(slipping)}")
    middle = (COUNT_BAND, extremes[-1]) if (COUNT_BAND, extremes[-1]) in ring else points[0]
    if free:
        print(f"div_tracking_pct = {tracking(ratios):.2f}")
        print(f"div_current_ma = {1e3 * free[middle][1]:.3f}")

    # tap_buf and ilfd power, locked at the core ring's rate
    if "power" not in skip:
        power = power_run(*middle, ring[middle])
        seconds.append(power["seconds"])
        print(f"power at band {middle[0]} vctrl {middle[1]:.2f}, {power['seconds']:.1f} s")
        print(f"ilfd_power_mw = {1e3 * power['ilfd']:.3f}")
        print(f"tap_buf_power_mw = {1e3 * power['tap_buf']:.3f}")

    # Lock at the tuning extremes, from the core ring's rate
    if "lock" not in skip:
        duties, still = [], []

        def test(band, vctrl, sign, offset):
            r = lock_run(band, vctrl, ring[(band, vctrl)] * (1 + sign * offset / 100))
            seconds.append(r["seconds"])
            if r["locked"] and r["duty"] is not None:
                duties.append(r["duty"])
            if r["locked"] and r["duty"] is None:
                still.append((band, vctrl, sign, offset))
            print(f"  band {band:2d} vctrl {vctrl:.2f} {sign * offset:+.2f} %: "
                  f"{'locked' if r['locked'] else 'free'} (drift {r['drift']:.3f}, "
                  f"period {r['period_ratio']:.4f}){', div_cmos does not switch' if r['duty'] is None else ''}, "
                  f"{r['seconds']:.1f} s", flush=True)
            return r["locked"]

        # a site where the ilfd slips on the core's own ring has no margin and needs no lock test
        sites = [(band, v, sign) for band in bands for v in extremes for sign in (1, -1)
                 if (band, v) not in slipping]
        if not sites:
            margins, bound, limit = {}, {}, QUICK_OFFSET if args.quick else MARGIN_LIMIT
        elif args.quick:
            # each site once at the least margin the specification allows
            held = dict(zip(sites, pool.map(lambda site: test(*site, QUICK_OFFSET), sites)))
            margins = {site: QUICK_OFFSET if locks else 0.0 for site, locks in held.items()}
            bound = {site: "at least " if locks else f"under {QUICK_OFFSET:.2f} %, counted as "
                     for site, locks in held.items()}
            limit = QUICK_OFFSET
        else:
            # search first where the divider's own rate lies furthest off the ring's, on the far side
            def lean(site):
                band, v, sign = site
                return sign * (3 * free[(band, v)][0] / ring[(band, v)] - 1)

            if free:
                sites.sort(key=lean)
            least, found = least_margin(sites, lambda site, offset: test(*site, offset),
                                        limit=MARGIN_LIMIT, resolution=1.5, jobs=args.jobs)
            margins = {site: value for site, (value, _exact) in found.items()}
            bound = {site: "" if exact else "at least " for site, (_value, exact) in found.items()}
            limit = MARGIN_LIMIT
        for band, v in slipping:
            for sign in (1, -1):
                margins[(band, v, sign)], bound[(band, v, sign)] = 0.0, "slips in the core, "
        for (band, v, sign), m in sorted(margins.items()):
            print(f"band {band:2d} vctrl {v:.2f} {'above' if sign > 0 else 'below'}: "
                  f"margin {bound[(band, v, sign)]}{m:.2f} %")
        print(f"lock margins searched up to {limit:.0f} % from the core ring's rate")
        print(f"lock_margin_pct = {min(margins.values()):.2f}")
        print(f"div_cmos_still_tests = {len(still)}")
        # a divided clock that never reaches the counter fails the bench, but for the crossings' record
        if still and not args.quick:
            raise SystemExit(f"cml2cmos does not switch in {len(still)} locked tests, so the counter gets no clock")
        if duties:
            print(f"div_duty_min_pct = {100 * min(duties):.1f}")
            print(f"div_duty_max_pct = {100 * max(duties):.1f}")

    # Counter
    if "count" not in skip:
        injection = ring[middle]
        jobs = {pool.submit(count_run, middle[1], injection, ratio): ratio for ratio in RATIOS}
        flags = []
        for future in concurrent.futures.as_completed(jobs):
            ratio = jobs[future]
            r = future.result()
            seconds.append(r["seconds"])
            full, swallowed, single = counter_ok(r, RATIOS[ratio])
            released = r["held_clocks"] > 0 and r["held_pulse"] < r["level"] and r["first"] == RATIOS[ratio]
            flags.append((full and single, swallowed, released))
            print(f"ratio {ratio:02b}: counts {r['counts']}, pulse widths "
                  f"{np.round(r['widths'], 2).tolist()} clocks, {r['seconds']:.1f} s", flush=True)
            print(f"ratio {ratio:02b}: {r['held_clocks']} clocks held in reset with the pulse at most "
                  f"{r['held_pulse']:.3f} V, first pulse {r['first']} clocks after the release", flush=True)
        print(f"count_ok = {int(all(f[0] for f in flags))}")
        print(f"swallow_ok = {int(all(f[1] for f in flags))}")
        print(f"reset_ok = {int(all(f[2] for f in flags))}")

    pool.shutdown()
    print(f"transient_s = {np.mean(seconds):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
