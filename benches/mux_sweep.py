#!/usr/bin/env python3
"""Reference swept around the ring edge at the mux"""

import argparse
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import pfd_gain  # noqa: E402
import spice  # noqa: E402

STEP = 5e-12            # sweep step of the reference against the ring edge
CLEAN = 50e-12          # the edges next to the replaced one must not move within this offset
NEIGHBOUR_LIMIT = 1e-12 # least move that counts, at 50 steps a ring cycle
RUN_EDGES = 18          # reference edges a run, after its first
NEAR = 60e-12           # offsets beyond this clamp the edge
PROBES = loop.PROBES + ["v(xcore.n1p)", "v(xcore.n1n)"]


def replacements(ref, ring_rise, ring_fall, out_rise, out_fall):
    """The replaced edge and its neighbours at the mux output, per reference edge.

    ref are the reference edges at the mux's input, ring_rise and ring_fall
    the ring's edges at its ring input (stage 3, the rise being the edge that
    the reference replaces), out_rise and out_fall the mux output's. The mux
    delay of a ring edge far from every reference edge is the normal one.
    Returns per reference edge: offset (reference less the nearest ring rise),
    delay (replaced edge less the reference), before and after (the mux delay
    of the ring fall before and after the replaced edge, less the normal
    delay), and stopped (no ring fall within two ring periods after it, or
    no ring edge near the reference, when the other figures are NaN).
    """
    ref = measure._times("reference edges", ref)
    ring_rise = measure._times("ring rises", ring_rise, least=4)
    ring_fall = measure._times("ring falls", ring_fall, least=4)
    out_rise = measure._times("output rises", out_rise, least=4)
    out_fall = measure._times("output falls", out_fall, least=4)
    ring_period = float(np.median(np.diff(ring_rise)))

    # normal delay of falls far from every reference edge
    far = np.min(np.abs(ring_fall[:, None] - ref[None, :]), axis=1) > 2 * ring_period
    normal = []
    for fall in ring_fall[far]:
        after = out_fall[(out_fall > fall) & (out_fall < fall + ring_period / 2)]
        if after.size:
            normal.append(after[0] - fall)
    if len(normal) < 3:
        raise ValueError("too few ring falls far from the reference to time the mux")
    normal = float(np.median(normal))

    def fall_delay(fall):
        after = out_fall[(out_fall > fall) & (out_fall < fall + ring_period / 2)]
        return after[0] - fall - normal if after.size else np.nan

    result = {name: [] for name in ("offset", "delay", "before", "after", "stopped")}
    for edge in ref:
        # a ring that has stopped leaves no edge of its own to compare
        ring = ring_rise[np.argmin(np.abs(ring_rise - edge))]
        if abs(ring - edge) > ring_period / 2:
            for name, value in (("offset", np.nan), ("delay", np.nan), ("before", np.nan),
                                ("after", np.nan), ("stopped", True)):
                result[name].append(value)
            continue

        # the replaced edge follows the earlier of the two inputs
        start = min(ring, edge)
        replaced = out_rise[(out_rise > start) & (out_rise < start + 2 * ring_period)]
        previous = ring_fall[(ring_fall < ring) & (ring_fall > ring - ring_period)]
        following = ring_fall[(ring_fall > start) & (ring_fall < start + 2 * ring_period)]
        if not replaced.size or not previous.size:
            raise ValueError(f"no mux output edge around the reference edge at {edge * 1e9:.3f} ns")
        result["offset"].append(edge - ring)
        result["delay"].append(replaced[0] - edge)
        result["before"].append(fall_delay(previous[-1]))
        result["after"].append(fall_delay(following[0]) if following.size else np.nan)
        result["stopped"].append(not following.size)
    return {name: np.array(values) for name, values in result.items()}, normal


def judge(table, clean=CLEAN, limit=NEIGHBOUR_LIMIT):
    """Worst neighbour move and the replaced edge's spread within the clean offsets.

    A ring that stopped anywhere in the sweep fails.
    """
    inside = np.abs(np.nan_to_num(table["offset"], nan=np.inf)) <= clean
    if not np.any(inside):
        raise ValueError("no reference edge fell within the clean offsets")
    moves = np.concatenate([table["before"][inside], table["after"][inside]])
    if np.any(table["stopped"]) or not np.all(np.isfinite(moves)):
        worst = np.inf
    else:
        worst = float(np.max(np.abs(moves)))
    delay = table["delay"][inside]
    return dict(points=int(inside.sum()), worst_move=worst, delay_spread=float(delay.max() - delay.min()),
                passed=worst <= limit)


def plan(ring_period, step=STEP, per_run=RUN_EDGES, near=NEAR):
    """Offsets of each run, out to half a ring period either side of the ring edge.

    Runs start at the ring edge and walk outward while the mux replaces
    cleanly. A clamped edge restarts the ring off the reference and moves
    the next edge's offset, so beyond `near` every point follows an edge on
    the ring edge.
    """
    half = ring_period / 2
    runs = []
    for sign in (1, -1):
        offsets = [sign * value for value in np.arange(step, half + step / 2, step)]
        close = [value for value in offsets if abs(value) <= near + step / 2]
        far = [value for value in offsets if abs(value) > near + step / 2]
        for first in range(0, len(close), per_run):
            runs.append([0.0] + close[first:first + per_run])
        chunk = -(-len(far) // -(-2 * len(far) // per_run))
        for first in range(0, len(far), chunk):
            runs.append([0.0] + [value for point in far[first:first + chunk] for value in (point, 0.0)])
    return runs


def run(corner, n, offsets, name):
    codes = dict(loop.PRESETS[corner], band=pfd_gain.CODES[corner][n]["band"], n=n,
                 preset=pfd_gain.CODES[corner][n]["presets"][0])
    folder = spice.workdir(f"mux_sweep/{name}")
    stop = loop.WARMUP + (len(offsets) - 0.5) * loop.T_REF
    started = time.time()
    text = spice.run(loop.deck(stop, codes, folder, hold=True, step=0.0, offsets=offsets, probes=PROBES),
                     folder, name)
    t, v = loop.columns(folder / "loop.txt", PROBES)
    first = re.search(r"^first_edge_ns = (\S+)", text, re.M)
    if not first:
        raise spice.SimulationError(f"{name}: no mux window found after the warm-up")
    print(f"mux_sweep: {name} done in {time.time() - started:.0f} s", flush=True)
    return t, v, float(first.group(1)) * 1e-9


def measure_run(t, v, first):
    def edges(p, n, rising):
        return measure.edges(t, v[f"v(xcore.{p})"] - v[f"v(xcore.{n})"], 0.0, rising)

    ref = edges("ref_p", "ref_n", True)
    ref = ref[ref > first - 1e-9]
    return replacements(ref, edges("n3n", "n3p", True), edges("n3n", "n3p", False),
                        edges("n1p", "n1n", True), edges("n1p", "n1n", False))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, action="append", choices=(24, 27, 30))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    ratios = args.ratio or [30, 27, 24]
    c = spice.corner()
    if c["name"] not in pfd_gain.CODES:
        raise ValueError(f"no band and preset codes for corner {c['name']}")
    print(f"mux_sweep: corner {c['name']}, ratios {ratios}, pump held, {STEP * 1e12:.0f} ps steps", flush=True)

    # every run of every ratio
    jobs = {}
    for n in ratios:
        for index, offsets in enumerate(plan(loop.T_REF / n)):
            jobs[(n, index)] = (n, offsets, f"n{n}_{index}")
    started = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(run, c["name"], *job) for key, job in jobs.items()}
        runs = {key: future.result() for key, future in futures.items()}
    print(f"mux_sweep: {len(runs)} runs in {time.time() - started:.0f} s", flush=True)

    failed = []
    for n in ratios:
        tables = []
        for key in sorted(k for k in runs if k[0] == n):
            table, normal = measure_run(*runs[key])
            tables.append(table)
        table = {name: np.concatenate([t[name] for t in tables]) for name in tables[0]}
        order = np.argsort(table["offset"])
        print(f"mux_sweep: N = {n}, normal mux delay of a ring fall {normal * 1e12:.1f} ps", flush=True)
        print("mux_sweep: offset ps, replaced delay ps, move before ps, move after ps", flush=True)
        for i in order:
            flag = " ring stopped" if table["stopped"][i] else ""
            print(f"  {table['offset'][i] * 1e12:7.1f} {table['delay'][i] * 1e12:7.1f} "
                  f"{table['before'][i] * 1e12:6.1f} {table['after'][i] * 1e12:6.1f}{flag}", flush=True)
        result = judge(table)
        stopped = np.flatnonzero(table["stopped"])
        print(f"neighbour_move_ps_{n} = {result['worst_move'] * 1e12:.2f}")
        print(f"replaced_delay_spread_ps_{n} = {result['delay_spread'] * 1e12:.2f}")
        print(f"clean_points_{n} = {result['points']}")
        if stopped.size:
            print(f"mux_sweep: N = {n}, the ring stopped at {stopped.size} reference edges", flush=True)
        if stopped.size:
            failed.append(f"N = {n}: the ring stopped at {stopped.size} reference edges")
        elif not result["passed"]:
            failed.append(f"N = {n}: an edge next to the replaced one moved by "
                          f"{result['worst_move'] * 1e12:.1f} ps within ±{CLEAN * 1e12:.0f} ps")

    for line in failed:
        print(f"mux_sweep: FAIL {line}")
    print(f"mux_sweep: {'FAIL' if failed else 'PASS'} at {c['name']}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"mux_sweep: {error}", file=sys.stderr)
        sys.exit(1)
