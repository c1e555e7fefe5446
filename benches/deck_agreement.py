"""The ring with every block that loads it, against the whole core (review R23)

Two decks run side by side in one band at the ladder midpoint, with the
band and vctrl fixed from the start, every replacement suppressed and no
reference edge: the loop bench's whole core with its pump held, and the
same core without its PFD and pump, which leaves the ring with tap_buf and
the ilfd, sel_gen, ref_buf, the sampler, out_buf into 150 fF a side and
the core's wire estimates. ngspice finds no operating point for either
(the NaN in bias_beta's VBIC self-heating, doc/failures.md), so both start
from zero with the supplies ramped, as the loop does, and the ring is timed
in two windows after the bias has settled. The bench prints each deck's
rate in both windows and the loaded deck's excess over the core.
"""

import argparse
import concurrent.futures
import sys
import time

import loop
import ring
import searches
import spice

STOP = 100e-9
WINDOWS = ((80e-9, 90e-9), (90e-9, 100e-9))   # the core's bias settles within about 60 ns
SETTLED_PCT = 0.05                             # the two windows of one deck may differ by this much
BANDS = {"tt": 5, "ss": 0, "ff": 10}           # the bands the loop bench's search chose in the sign-off run
WITHOUT = ("xpfd", "xpump")
PROBES = ("v(xcore.n3p)", "v(xcore.n3n)")


def without_instances(netlist, names):
    """The netlist with the named instance lines and their continuation lines removed."""
    lines, dropping, found = [], False, set()
    for line in netlist.splitlines():
        if line.startswith("+") and dropping:
            continue
        first = line.split()[0].lower() if line.split() else ""
        dropping = first in names
        if dropping:
            found.add(first)
            continue
        lines.append(line)
    missing = sorted(set(names) - found)
    if missing:
        raise ValueError(f"no instance {', '.join(missing)} in the netlist")
    return "\n".join(lines) + "\n"


def settled_frequency(time_s, signal, windows, tolerance_pct):
    """Mean frequency in Hz in each window; fails where two windows differ by more than tolerance_pct."""
    freqs = []
    for start, stop in windows:
        keep = (time_s >= start) & (time_s <= stop)
        freqs.append(ring.frequency(time_s[keep], signal[keep]))
    spread = 100.0 * (max(freqs) / min(freqs) - 1.0)
    if spread > tolerance_pct:
        raise ValueError(f"the ring is not settled: its windows differ by {spread:.3f} %, over {tolerance_pct} %")
    return freqs


def decks(band, folder):
    """The core deck and the loaded deck's text, both from the loop bench's deck."""
    c = spice.corner()
    codes = dict(loop.PRESETS[c["name"]], band=band, preset=searches.MIDPOINT, vctrl=searches.V_MID)
    search = dict(target=loop.N / loop.T_REF, start_target=loop.N / loop.T_REF)
    core = loop.deck(STOP, codes, folder, search=search)
    head = core.split(".control", 1)[0]
    control = "\n".join([
        ".control",
        "save " + " ".join(PROBES),
        f"tran {loop.FIRST_STEP:.1e} {STOP:.6e} 0 {loop.T_MAX:.4e} uic",
        "wrdata ring.txt " + " ".join(PROBES),
        ".endc",
        ".end",
    ]) + "\n"
    core_file = spice.ROOT / "spice" / "nipsy_core.spice"
    loaded_file = folder / "loaded" / "core_without_pfd_pump.spice"
    loaded_file.parent.mkdir(parents=True, exist_ok=True)
    loaded_file.write_text("* the core without its PFD and pump, written by benches/deck_agreement.py\n"
                           + without_instances(core_file.read_text(), WITHOUT))
    include = f".include {core_file}"
    if include not in head:
        raise ValueError("the loop deck does not include the core's netlist")
    return head + control, head.replace(include, f".include {loaded_file}") + control


def run(text, folder):
    begun = time.time()
    spice.run(text, folder, "ring")
    data = spice.read_wrdata(folder / "ring.txt")
    t, v = data[:, 0], data[:, 1::2]
    freqs = settled_frequency(t, v[:, 0] - v[:, 1], WINDOWS, SETTLED_PCT)
    return freqs, time.time() - begun, t.size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="band code (default: the loop's band at this corner)")
    args = parser.parse_args()
    name = spice.corner_name()
    band = args.band if args.band is not None else BANDS.get(name, 8)
    folder = spice.workdir("deck_agreement")
    core, loaded = decks(band, folder)
    print(f"deck_agreement: corner {name}, band {band} at {searches.V_MID:.4f} V, both decks from zero to "
          f"{STOP * 1e9:.0f} ns, timed from {WINDOWS[0][0] * 1e9:.0f} ns", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(run, text, folder / label) for label, text in (("core", core), ("loaded", loaded))}
        results = {label: job.result() for label, job in jobs.items()}
    for label, (freqs, seconds, steps) in results.items():
        print(f"deck_agreement: {label}: " + ", ".join(
            f"{f / 1e9:.5f} GHz from {a * 1e9:.0f} to {b * 1e9:.0f} ns" for f, (a, b) in zip(freqs, WINDOWS))
            + f", {steps} steps in {seconds:.0f} s", flush=True)
    excess = 100.0 * (results["loaded"][0][-1] / results["core"][0][-1] - 1.0)
    print(f"loaded_deck_excess_pct = {excess:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"deck_agreement: {error}", file=sys.stderr)
        sys.exit(1)
