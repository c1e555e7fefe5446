#!/usr/bin/env python3
"""Power by block in the held core"""

import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

STOP = loop.WARMUP + 3.5 * loop.T_REF
AVERAGE = 3 * loop.T_REF        # the last three reference cycles
SUPPLIES = ("vcc", "vddl")

# Budget lines of the plan in mW, and the instances that each line holds. The meters sit on the
# core's instances, so osc_tail, which the plan counts with bias_beta, is counted with the ring,
# and the divider's line is the plan's tap_buf, ilfd, and cml2cmos with tspc_div lines together.
BUDGET = [
    ("ring, mux, stages and osc_tail", ("xring",), 6.0),
    ("divider: tap_buf, ilfd, cml2cmos, tspc_div", ("xdiv",), 1.3 + 2.0 + 1.5),
    ("bias_beta", ("xbias",), 1.75),
    ("sel_gen", ("xsel", "xretime"), 6.0),
    ("ref_buf, pfd, sampler", ("xref", "xpfd", "xsamp"), 2.5),
    ("pump", ("xpump",), 1.5),
    ("out_buf", ("xout",), 3.5),
]


def metered_core(text):
    """nipsy_core with each block instance on supplies of its own, through 0 V meters.

    The meters are bench instruments: the product's core is the unmetered file.
    """
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    out, meters = [], []
    for statement in statements:
        words = statement.split()
        if words and words[0].startswith("x") and not words[0].startswith("xw_"):
            instance = words[0]
            for supply in SUPPLIES:
                if supply in words[1:]:
                    words = [f"{supply}_{instance}" if w == supply else w for w in words]
                    meter = f"vm_{supply}_{instance}"
                    out.append(f"{meter} {supply} {supply}_{instance} 0")
                    meters.append((instance, supply, meter))
            statement = " ".join(words)
        out.append(statement)
    if not meters:
        raise ValueError("no block instances found in nipsy_core")
    return "\n".join(out) + "\n", meters


def deck(folder, meters_path, meters):
    """The loop deck with the pump held and the metered core in place of nipsy_core."""
    c = spice.corner()
    codes = dict(loop.PRESETS[c["name"]])
    text = loop.deck(STOP, codes, folder, hold=True)
    core = str(spice.ROOT / "spice" / "nipsy_core.spice")
    if core not in text:
        raise ValueError("the loop deck does not include nipsy_core")
    text = text.replace(core, str(meters_path))
    vectors = " ".join(f"i(v.xcore.{meter})" for _instance, _supply, meter in meters)
    text = re.sub(r"^(save .*)$", rf"\1 {vectors}", text, flags=re.M)
    text = re.sub(r"^wrdata .*$", f"wrdata {folder}/power.txt i(vcc) i(vddl) {vectors}", text, flags=re.M)
    return text


def block_power(t, columns, meters, vdd, vddl, start, stop):
    """mW drawn by each instance and in all, from the meters' currents."""
    voltages = {"vcc": vdd, "vddl": vddl}
    blocks = {}
    for (instance, supply, _meter), current in zip(meters, columns):
        # meter current flows from the supply into the block
        blocks[instance] = blocks.get(instance, 0.0) + measure.power_mw(
            t, [current], [voltages[supply]], start, stop)
    return blocks


def main():
    c = spice.corner()
    folder = spice.workdir("power")
    text, meters = metered_core((spice.ROOT / "spice" / "nipsy_core.spice").read_text())
    meters_path = folder / "nipsy_core_metered.spice"
    meters_path.write_text(text)
    print(f"power: corner {c['name']}, {len(meters)} meters, pump held, to {STOP * 1e9:.0f} ns", flush=True)
    started = time.time()
    spice.run(deck(folder, meters_path, meters), folder, "power")
    print(f"power: transient took {time.time() - started:.0f} s", flush=True)

    data = spice.read_wrdata(folder / "power.txt")
    if data.shape[1] != 2 * (2 + len(meters)):
        raise spice.SimulationError(f"power.txt has {data.shape[1]} columns")
    t = data[:, 0]

    # average over the last cycles, since the run ends a fixed time after the ring's start
    end = t[-1]
    total = measure.power_mw(t, [-data[:, 1], -data[:, 3]], [c["vdd"], c["vddl"]], end - AVERAGE, end)
    columns = [data[:, 2 * k + 5] for k in range(len(meters))]
    blocks = block_power(t, columns, meters, c["vdd"], c["vddl"], end - AVERAGE, end)

    # print by block, then by budget line
    for instance, value in blocks.items():
        print(f"power_{instance}_mw = {value:.3f}")
    for name, instances, budget in BUDGET:
        value = sum(blocks.get(instance, 0.0) for instance in instances)
        print(f"power: {name}: {value:.2f} mW against {budget:.1f} mW")
    print(f"power_blocks_mw = {sum(blocks.values()):.3f}")
    print(f"power_total_mw = {total:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
