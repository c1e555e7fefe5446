#!/usr/bin/env python3
"""PFD gain with the pump held"""

import argparse
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CYCLES = 5              # reference edges after the warm-up
GAIN_TOLERANCE = 0.10
OFFSET_LIMIT = 12e-12
LEAST_DIFFERENCE = 30e-12

# Band and the two presets of each ratio, either side of lock, found with the pump held.
# The slow side stays within about 25 ps a cycle, because an early reference edge
# shortens the ring's half period before it and a larger error stops the ring.
CODES = {
    "tt": {24: dict(band=12, presets=(60, 63)), 27: dict(band=9, presets=(62, 65)), 30: dict(band=7, presets=(82, 86))},
}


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


def run(corner, n, preset, name):
    codes = dict(loop.PRESETS[corner], band=CODES[corner][n]["band"], n=n, preset=preset)
    folder = spice.workdir(f"pfd_gain/{name}")
    stop = loop.WARMUP + (CYCLES + 0.5) * loop.T_REF
    started = time.time()
    t, v, first, steps, _wall, _text = loop.simulate(folder, name, stop, codes, hold=True)
    print(f"pfd_gain: {name} done, {steps} steps in {time.time() - started:.0f} s", flush=True)
    return t, v, first


def measure_run(t, v, first, n, vddl):
    """Free-running and PFD errors, PFD edges and arm margins of one held run."""
    ref_mux = measure.edges(t, v["v(xcore.ref_p)"] - v["v(xcore.ref_n)"])
    ref_mux = ref_mux[ref_mux > first - 1e-9]
    ring_mux = measure.edges(t, v["v(xcore.n3n)"] - v["v(xcore.n3p)"])
    ref_pfd = measure.edges(t, v["v(xcore.ref_cmos)"], vddl / 2)
    ring_pfd = measure.edges(t, v["v(xcore.ring_cmos)"], vddl / 2)
    ref_pfd = ref_pfd[ref_pfd > first - 1e-9]
    if ref_pfd.size != ref_mux.size:
        raise ValueError(f"{ref_mux.size} reference edges at the mux, {ref_pfd.size} at the PFD")

    # skip the first edge, which ends a free-running stretch
    free = free_running_errors(ref_mux, ring_mux, loop.T_REF)[1:]
    pfd = measure.pfd_errors(ref_pfd, ring_pfd, loop.T_REF)[1:]
    if not (np.all(np.isfinite(free)) and np.all(np.isfinite(pfd))):
        raise ValueError("a compared edge is missing")
    per_cycle = edges_per_cycle(ref_mux, ref_pfd)

    # arm around each comparison
    arm = v["v(xcore.arm)"]
    pulses = measure.pump_pulses(t, v["v(xcore.up)"], v["v(xcore.dn)"], vddl / 2, ref_pfd)
    nearest = np.argmin(np.abs(ring_pfd[None, :] - ref_pfd[:, None]), axis=1)
    before, after = arm_margins(measure.edges(t, arm, vddl / 2, True), measure.edges(t, arm, vddl / 2, False),
                                ref_pfd[1:], ring_pfd[nearest][1:], pulses["up_width"][1:],
                                pulses["dn_width"][1:], loop.T_REF / n)
    return dict(free=free, pfd=pfd, per_cycle=per_cycle, before=before, after=after)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, action="append", choices=(24, 27, 30))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    ratios = args.ratio or [24, 27, 30]
    c = spice.corner()
    print(f"pfd_gain: corner {c['name']}, ratios {ratios}, pump held", flush=True)

    # run both presets of every ratio
    if c["name"] not in CODES:
        raise ValueError(f"no band and preset codes for corner {c['name']}")
    jobs = {}
    for n in ratios:
        for side, preset in zip(("a", "b"), CODES[c["name"]][n]["presets"]):
            jobs[(n, side)] = (n, preset, f"n{n}_{side}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(run, c["name"], *job) for key, job in jobs.items()}
        runs = {key: future.result() for key, future in futures.items()}

    failed = []
    for n in ratios:
        a = measure_run(*runs[(n, "a")], n, c["vddl"])
        b = measure_run(*runs[(n, "b")], n, c["vddl"])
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

        # judge the review's cases
        if abs(difference) < LEAST_DIFFERENCE:
            failed.append(f"N = {n}: free-running errors differ by only {abs(difference) * 1e12:.1f} ps")
        if abs(ratio_gain - 1) > GAIN_TOLERANCE:
            failed.append(f"N = {n}: PFD gain {ratio_gain:.3f}")
        if abs(offset) > OFFSET_LIMIT:
            failed.append(f"N = {n}: static offset {offset * 1e12:.1f} ps")
        if per_cycle.min() != 1 or per_cycle.max() != 1:
            failed.append(f"N = {n}: {per_cycle.min()} to {per_cycle.max()} reference edges a cycle at the PFD")
        if before < 0 or after < 0:
            failed.append(f"N = {n}: arm margin {before * 1e12:.0f} ps before, {after * 1e12:.0f} ps after")

    for line in failed:
        print(f"pfd_gain: FAIL {line}")
    print(f"pfd_gain: {'FAIL' if failed else 'PASS'} at {c['name']}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"pfd_gain: {error}", file=sys.stderr)
        sys.exit(1)
