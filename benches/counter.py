"""Counter bench"""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import spice

DECK = pathlib.Path(__file__).resolve().with_name("counter.spice")
RATIOS = {0: 8, 1: 9, 2: 10}
OVERS = (0, 5)
FIGURES = ("modulus_error", "swallow_error", "reset_error")
COUNTS = ("count1", "count2", "count3", "count4", "count5", "count6", "first_count", "width")
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def deck_text(ratio, over):
    """The deck at this corner: the corner's models and the cell netlist in place of its own lines."""
    lines = []
    for line in DECK.read_text().splitlines():
        if re.match(r"(?i)(\.lib\s|\.include\s+sg13g2_stdcell|\.param vddl=)", line):
            continue
        if re.match(r"(?i)\.include\s+\S*tspc_div", line):
            lines += [f".include {spice.STDCELL}", spice.cells(["tspc_div"]), spice.header()]
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"

    # Set the case's parameters where the deck gives its defaults
    for name, value in (("ratio", ratio), ("over", over)):
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        if count != 1:
            raise spice.SimulationError(f"{DECK.name} has no single default for {name}")
    return text


def measures(text):
    """Every 'name = value' that the run printed, by name."""
    found = {name.lower(): float(value) for name, value in MEASURE.findall(text)}
    missing = [name for name in FIGURES + COUNTS if name not in found]
    if missing:
        raise spice.SimulationError(f"the counter deck printed no {', '.join(missing)}")
    return found


def run(ratio, over):
    folder = spice.workdir("counter") / f"r{ratio}_over{over}"
    text = spice.run(deck_text(ratio, over), folder, "counter")
    return measures(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    args = parser.parse_args()

    corner = spice.corner_name()
    print(f"counter at {corner}", flush=True)
    cases = [(ratio, over) for ratio in RATIOS for over in OVERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(*case), cases)))

    failed = 0
    for (ratio, over), found in results.items():
        rate = RATIOS[ratio] * 0.1 * (1 + over / 100)
        counts = [int(found[f"count{k}"]) for k in range(1, 7)]
        bad = [name for name in FIGURES if found[name] != 0]
        failed += bool(bad)
        print(f"ratio {ratio:02b} at {rate:.3f} GHz: counts {counts}, first {int(found['first_count'])}, "
              f"pulse {found['width']:.2f} clocks" + (f", {' '.join(bad)}" if bad else ""), flush=True)
    print(f"counter_failed_cases = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
