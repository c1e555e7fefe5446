#!/usr/bin/env python3
"""PFD gain with the pump held"""

import argparse
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_search  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import searches  # noqa: E402
import spice  # noqa: E402

CYCLES = 5              # compared reference edges after the first
STOP = loop.WARMUP + (CYCLES + 2) * loop.T_REF
GAIN_TOLERANCE = 0.10
OFFSET_LIMIT = 12e-12
LEAST_DIFFERENCE = 30e-12

# The two runs' start aims, as the ring's own error a cycle (slow positive) at the rate that the
# searches time. At tt the free-running error moves by about 0.9 of the aims' spread and reads up
# to 30 ps slower than the aim at N = 24. The slow run stays within about 25 ps, because an early
# reference edge shortens the ring's half period before it and a larger error stops the ring. The
# fast run stays below the top of band 7 at N = 30, where the rate flattens and the secant steps
# went astray at -75 ps.
AIMS = (-60e-12, -10e-12)
SIDES = ("a", "b")

# Ring periods that a search trial times, in place of the loop's 12. A vctrl trial's 5 ns window
# holds 12 periods and the wait for the first edge only above about 2.5 GHz, so at N = 24 no
# trial found its last edge.
TRIAL_PERIODS = 10


def free_running_errors(ref_edges, ring_edges, ref_period):
    """Ring edge at the mux's ring input less the reference edge at the mux, per reference edge.

    The ring edge is the one nearest each reference edge. One farther than a
    quarter of the mean ring period gives NaN, since the mux would clamp it.
    """
    ref_edges = measure._times("reference edges", ref_edges)
    ring_edges = measure._times("ring edges", ring_edges, least=2)
    ring_period = float(np.median(np.diff(ring_edges)))
    if not 0 < ring_period < ref_period:
        raise ValueError("ring edges are not faster than the reference")
    error = measure.pfd_errors(ref_edges, ring_edges, ref_period)
    error[np.abs(error) > ring_period / 4] = np.nan
    return error


def gain(free_a, pfd_a, free_b, pfd_b):
    """Change of the PFD error over the change of the free-running error between two runs."""
    series = [measure._series(name, values) for name, values in
              (("free-running errors a", free_a), ("PFD errors a", pfd_a),
               ("free-running errors b", free_b), ("PFD errors b", pfd_b))]
    measure._same_length(free=series[0], pfd=series[1])
    measure._same_length(free=series[2], pfd=series[3])
    means = [np.mean(values) for values in series]
    difference = means[2] - means[0]
    if difference == 0:
        raise ValueError("the two runs have the same free-running error")
    return (means[3] - means[1]) / difference, difference


def edges_per_cycle(ref_mux, edges):
    """Edges that fall in each reference cycle, cycle k running from mux edge k to k + 1."""
    ref_mux = measure._times("reference edges", ref_mux, least=2)
    edges = measure._times("edges", edges, least=0)
    bounds = np.searchsorted(edges, ref_mux)
    return np.diff(bounds)


def arm_margins(arm_rises, arm_falls, ref_pfd, ring_pfd, up_width, dn_width, ring_period):
    """Arm margins in s before the earlier and after the later compared edge, per comparison.

    Before: arm must rise one ring period ahead of the earlier edge. After:
    arm must stay high for the reset overlap (the shorter of the UP and DN
    pulses) plus one ring period after the later edge.
    """
    ref_pfd = measure._series("reference edges at the PFD", ref_pfd)
    ring_pfd = measure._series("ring edges at the PFD", ring_pfd)
    up_width = measure._series("UP widths", up_width)
    dn_width = measure._series("DN widths", dn_width)
    measure._same_length(reference=ref_pfd, ring=ring_pfd, up=up_width, dn=dn_width)
    arm_rises = measure._times("arm rises", arm_rises)
    arm_falls = measure._times("arm falls", arm_falls)
    ring_period = measure._span("ring period", ring_period)

    earlier = np.minimum(ref_pfd, ring_pfd)
    later = np.maximum(ref_pfd, ring_pfd)
    before, after = [], []
    for first, last, overlap in zip(earlier, later, np.minimum(up_width, dn_width)):
        # check the arm spans both edges
        rise = arm_rises[arm_rises < first].max(initial=-np.inf)
        fall = arm_falls[arm_falls > rise].min(initial=np.inf)
        if not -np.inf < rise or not last < fall < np.inf:
            raise ValueError(f"arm does not span the comparison at {first * 1e9:.3f} ns")
        before.append(first - rise - ring_period)
        after.append(fall - last - overlap - ring_period)
    return np.array(before), np.array(after)


def start_targets(n):
    """Start rates of the two runs of ratio n, as the searches aim them."""
    return tuple(n / (loop.T_REF + aim) for aim in AIMS)


def nearest_preset(vctrl, vdd):
    """Ladder code whose tap lies nearest vctrl, kept on the ladder.

    The ladder divides vcc with legs driven from vcc, so its taps scale with vdd from the tt
    ladder.
    """
    try:
        vctrl, vdd = float(vctrl), float(vdd)
    except (TypeError, ValueError):
        raise ValueError(f"vctrl {vctrl!r} or vdd {vdd!r} is not a number") from None
    if not (np.isfinite(vctrl) and np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vctrl {vctrl!r} or vdd {vdd!r} is not finite and positive")
    scale = vdd / spice.CORNERS["tt"]["vdd"]
    code = round((vctrl / scale - searches.LADDER_ZERO) / searches.LADDER_STEP)
    return min(max(code, 0), searches.PRESETS - 1)


def search_codes(n, start_target, preset):
    """Codes and aims of a deck that runs the warm-up's searches for ratio n."""
    codes = dict(loop.PRESETS[spice.corner_name()], band=searches.BANDS // 2, preset=preset,
                 vctrl=searches.V_MID, n=n)
    return codes, dict(target=n / loop.T_REF, start_target=start_target)


def no_band(name, found, aim, started):
    """The error of a search that found no band, with its trials."""
    trials = ", ".join(f"band {int(band)} {f / 1e9:.4f} GHz" for band, f in found["trials"])
    print(f"pfd_gain: {name} found no band in {time.time() - started:.0f} s", flush=True)
    return searches.OutOfRange(f"no band reaches {aim['target'] / 1e9:.4f} GHz at the ladder midpoint "
                               f"in the core's own ring ({trials})")


def search(n, name, start_target):
    """Band and start vctrl of one run, from the loop deck's searches, stopped once they end."""
    codes, aim = search_codes(n, start_target, searches.MIDPOINT)
    folder = spice.workdir(f"pfd_gain/{name}_search")
    started = time.time()
    run = spice.Background(loop.deck(STOP, codes, folder, hold=True, search=aim), folder, name)
    try:
        text = run.wait_for("search: out_of_range = ")
        if "search: out_of_range = 0" in text:
            text = run.wait_for("search: vctrl = ")
        else:
            text = run.finish()
    finally:
        run.stop()
    found = core_search.choices(text, aim["target"], aim["start_target"], codes["vctrl"])
    if found["vctrl"] is None:
        raise no_band(name, found, aim, started)
    print(f"pfd_gain: {name} searched in {time.time() - started:.0f} s: band {found['band']}, vctrl "
          f"{found['vctrl']:.4f} V for {start_target / 1e9:.4f} GHz", flush=True)
    return found


def run(n, name, start_target):
    """One held run of ratio n: waveforms, first reference edge, the searches' choices and the preset.

    A held pump ties vctrl to the ladder tap once the searches let it go, so the run repeats
    its searches with the tap at the code nearest the vctrl that they found first. A fresh run
    started in that band at that code would not do: its ring and ilfd settle in another of
    their locked states, which at tt ran 1.2 % faster at N = 27.
    """
    first_found = search(n, name, start_target)
    preset = nearest_preset(first_found["vctrl"], spice.corner()["vdd"])
    codes, aim = search_codes(n, start_target, preset)
    folder = spice.workdir(f"pfd_gain/{name}")
    started = time.time()
    text = spice.run(loop.deck(STOP, codes, folder, hold=True, search=aim), folder, name)
    found = core_search.choices(text, aim["target"], aim["start_target"], codes["vctrl"])
    if found["vctrl"] is None:
        raise no_band(name, found, aim, started)
    if found["band"] != first_found["band"]:
        raise ValueError(f"{name}: the searches chose band {first_found['band']} with the ladder at the midpoint "
                         f"and band {found['band']} with it at preset {preset}")
    first = loop.first_edge(text, name)
    t, v = loop.columns(folder / "loop.txt")
    tap = (searches.LADDER_ZERO + searches.LADDER_STEP * preset) * spice.corner()["vdd"] / spice.CORNERS["tt"]["vdd"]
    print(f"pfd_gain: {name} done in band {found['band']}, vctrl {found['vctrl']:.4f} V "
          f"({first_found['vctrl']:.4f} V with the ladder at the midpoint) held at preset {preset} ({tap:.4f} V), "
          f"{t.size} steps in {time.time() - started:.0f} s", flush=True)
    return t, v, first, found, preset


def run_failures(n, outcomes):
    """Failure lines of ratio n's runs that ended without waveforms, by side.

    outcomes maps each side to the run's result or to the exception that ended it.
    """
    missing = [side for side in SIDES if side not in outcomes]
    if missing:
        raise ValueError(f"N = {n}: no outcome for run {', '.join(missing)}")
    failures = []
    for side in SIDES:
        outcome = outcomes[side]
        if isinstance(outcome, searches.OutOfRange):
            failures.append(f"N = {n}, run {side}: out of range, {outcome}")
        elif isinstance(outcome, Exception):
            failures.append(f"N = {n}, run {side}: {outcome}")
    return failures


def judge(n, ratio_gain, difference, offset, per_cycle, before, after):
    """Failure lines of one ratio's figures against the review's cases."""
    failures = []
    if not abs(difference) >= LEAST_DIFFERENCE:
        failures.append(f"N = {n}: free-running errors differ by only {abs(difference) * 1e12:.1f} ps")
    if not abs(ratio_gain - 1) <= GAIN_TOLERANCE:
        failures.append(f"N = {n}: PFD gain {ratio_gain:.3f}")
    if not abs(offset) <= OFFSET_LIMIT:
        failures.append(f"N = {n}: static offset {offset * 1e12:.1f} ps")
    per_cycle = np.asarray(per_cycle)
    if per_cycle.size == 0 or per_cycle.min() != 1 or per_cycle.max() != 1:
        counts = f"{per_cycle.min()} to {per_cycle.max()}" if per_cycle.size else "no"
        failures.append(f"N = {n}: {counts} reference edges a cycle at the PFD")
    if not (before >= 0 and after >= 0):
        failures.append(f"N = {n}: arm margin {before * 1e12:.0f} ps before, {after * 1e12:.0f} ps after")
    return failures


def measure_run(t, v, first, n, vddl, name):
    """Free-running and PFD errors, PFD edges and arm margins of one held run."""
    ref_mux = measure.edges(t, v["v(xcore.ref_p)"] - v["v(xcore.ref_n)"])
    ref_mux = ref_mux[ref_mux > first - 1e-9]
    ring_mux = measure.edges(t, v["v(xcore.n3n)"] - v["v(xcore.n3p)"])
    ref_pfd = measure.edges(t, v["v(xcore.ref_cmos)"], vddl / 2)
    ring_pfd = measure.edges(t, v["v(xcore.ring_cmos)"], vddl / 2)
    ref_pfd = ref_pfd[ref_pfd > first - 1e-9]
    if ref_mux.size < CYCLES + 1:
        raise ValueError(f"{name}: {ref_mux.size} reference edges at the mux, {CYCLES + 1} needed")
    ref_mux = ref_mux[:CYCLES + 1]
    per_cycle = edges_per_cycle(ref_mux, ref_pfd)
    print(f"pfd_gain: {name}: reference edges at the PFD a cycle " + " ".join(str(k) for k in per_cycle), flush=True)
    ref_pfd = ref_pfd[:CYCLES + 1]
    if ref_pfd.size != ref_mux.size:
        raise ValueError(f"{name}: {ref_mux.size} reference edges at the mux, {ref_pfd.size} at the PFD")

    # skip the first edge, which ends a free-running stretch
    free = free_running_errors(ref_mux, ring_mux, loop.T_REF)
    pfd = measure.pfd_errors(ref_pfd, ring_pfd, loop.T_REF)
    pulses = measure.pump_pulses(t, v["v(xcore.up)"], v["v(xcore.dn)"], vddl / 2, ref_pfd)
    for edge in range(ref_mux.size):
        print(f"pfd_gain: {name} edge {edge}: free-running {free[edge] * 1e12:7.1f} ps, PFD {pfd[edge] * 1e12:7.1f} ps, "
              f"UP {pulses['up'][edge]} pulse {pulses['up_width'][edge] * 1e12:6.1f} ps, "
              f"DN {pulses['dn'][edge]} pulse {pulses['dn_width'][edge] * 1e12:6.1f} ps", flush=True)
    free, pfd = free[1:], pfd[1:]
    if not (np.all(np.isfinite(free)) and np.all(np.isfinite(pfd))):
        raise ValueError(f"{name}: a compared edge is missing")

    # arm around each comparison
    arm = v["v(xcore.arm)"]
    nearest = np.argmin(np.abs(ring_pfd[None, :] - ref_pfd[:, None]), axis=1)
    before, after = arm_margins(measure.edges(t, arm, vddl / 2, True), measure.edges(t, arm, vddl / 2, False),
                                ref_pfd[1:], ring_pfd[nearest][1:], pulses["up_width"][1:],
                                pulses["dn_width"][1:], loop.T_REF / n)
    return dict(free=free, pfd=pfd, per_cycle=per_cycle, before=before, after=after)


def ratio_figures(n, runs, vddl):
    """Figures of ratio n from its two runs, printed, and their failure lines."""
    a, b = (measure_run(*runs[side][:3], n, vddl, f"n{n}_{side}") for side in SIDES)
    ratio_gain, difference = gain(a["free"], a["pfd"], b["free"], b["pfd"])
    offset = float(np.mean(np.concatenate([a["pfd"] - a["free"], b["pfd"] - b["free"]])))
    per_cycle = np.concatenate([a["per_cycle"], b["per_cycle"]])
    before = min(a["before"].min(), b["before"].min())
    after = min(a["after"].min(), b["after"].min())
    print(f"pfd_gain: N = {n}, free-running errors {np.mean(a['free']) * 1e12:.1f} and "
          f"{np.mean(b['free']) * 1e12:.1f} ps, PFD errors {np.mean(a['pfd']) * 1e12:.1f} and "
          f"{np.mean(b['pfd']) * 1e12:.1f} ps", flush=True)
    print(f"pfd_gain_{n} = {ratio_gain:.4f}")
    print(f"free_error_difference_ps_{n} = {difference * 1e12:.2f}")
    print(f"static_offset_ps_{n} = {offset * 1e12:.2f}")
    print(f"reference_edges_per_cycle_min_{n} = {per_cycle.min()}")
    print(f"reference_edges_per_cycle_max_{n} = {per_cycle.max()}")
    print(f"arm_margin_before_ps_{n} = {before * 1e12:.1f}")
    print(f"arm_margin_after_ps_{n} = {after * 1e12:.1f}")
    return judge(n, ratio_gain, difference, offset, per_cycle, before, after)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, action="append", choices=(24, 27, 30))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    ratios = args.ratio or [24, 27, 30]
    c = spice.corner()
    started = time.time()
    core_search.PERIODS = TRIAL_PERIODS
    print(f"pfd_gain: corner {c['name']}, ratios {ratios}, pump held, each run's band and start vctrl from the "
          f"searches on the core's own ring, aimed {AIMS[0] * 1e12:+.0f} and {AIMS[1] * 1e12:+.0f} ps a cycle "
          f"slow, then the same searches with the ladder at the nearest code and {CYCLES} held cycles after a "
          f"{loop.WARMUP * 1e9:.0f} ns warm-up", flush=True)

    # run both sides of every ratio
    jobs = {}
    for n in ratios:
        for side, target in zip(SIDES, start_targets(n)):
            jobs[(n, side)] = (n, f"n{n}_{side}", target)
    outcomes = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(run, *job) for key, job in jobs.items()}
        for key, future in futures.items():
            try:
                outcomes[key] = future.result()
            except (searches.OutOfRange, core_search.SearchError, spice.SimulationError, ValueError) as error:
                outcomes[key] = error

    failed = []
    for n in ratios:
        runs = {side: outcomes[(n, side)] for side in SIDES}

        # band and start vctrl of each run
        for side in SIDES:
            if not isinstance(runs[side], Exception):
                found, preset = runs[side][3:]
                print(f"pfd_gain: N = {n}, run {side}: band {found['band']}, start vctrl {found['vctrl']:.4f} V "
                      f"for {jobs[(n, side)][2] / 1e9:.4f} GHz, preset {preset}", flush=True)
                print(f"band_{n}_{side} = {found['band']}")
                print(f"start_vctrl_v_{n}_{side} = {found['vctrl']:.5f}")
                print(f"preset_{n}_{side} = {preset}")

        # a ratio without both runs fails
        lost = run_failures(n, runs)
        if lost:
            for line in lost:
                print(f"pfd_gain: {line}", flush=True)
            failed += lost
            continue
        try:
            failed += ratio_figures(n, runs, c["vddl"])
        except ValueError as error:
            print(f"pfd_gain: N = {n}: {error}", flush=True)
            failed.append(f"N = {n}: {error}")

    for line in failed:
        print(f"pfd_gain: FAIL {line}")
    print(f"pfd_gain: {'FAIL' if failed else 'PASS'} at {c['name']} in {time.time() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, core_search.SearchError, ValueError) as error:
        print(f"pfd_gain: {error}", file=sys.stderr)
        sys.exit(1)
