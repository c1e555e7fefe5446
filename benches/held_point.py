"""Held operating point of bias_beta and the pump"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bias  # noqa: E402
import spice  # noqa: E402

# Lines whose DC point a run starts from: every node inside the two cells, and vbn between them
CELLS = ("xbias.", "xpump.")
LINES = ("vbn",)

# Nodes that must come out of the operating point, or the deck is not the one meant
REQUIRED = ("vbn", "xpump.tr_p", "xpump.tr_n", "xpump.vbnf", "xpump.vbp", "xpump.vrep", "xpump.vdum")

POINT = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*(\S+)\s*$")


def bits(value, width):
    """Two's complement bits, least significant first."""
    value &= (1 << width) - 1
    return [(value >> i) & 1 for i in range(width)]


def deck(codes, vctrl):
    """bias_beta and the pump at the corner's supplies, loop_hold high, the PFD idle, vctrl forced."""
    c = spice.corner()
    lines = [
        "held operating point of bias_beta and the pump",
        spice.header(),
        f".include {spice.STDCELL}",
        spice.cells(["bias_beta", "pump"]),
        f"vcc vcc 0 {c['vdd']}",
        f"vddl vddl 0 {c['vddl']}",
        "* bias with the chip's tails on vbn, without which the operating point is not found",
        "xbias vbn vcc 0 bias_beta",
        f"xload vcc vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m={bias.LOAD_UNITS} as=3.4p ad=1.9p ps=21.36u pd=10.76u",
        "* codes and loop_hold at the register levels, UP and DN low",
    ]
    levels = {f"trim{i}": b for i, b in enumerate(bits(codes["trim"], 6))}
    levels.update({f"preset{i}": b for i, b in enumerate(bits(codes["preset"], 7))})
    levels.update(loop_hold=1, up=0, dn=0)
    lines += [f"v{name} {name} 0 {c['vddl'] * level}" for name, level in levels.items()]
    lines += [
        "xpump up dn trim5 trim4 trim3 trim2 trim1 trim0 preset6 preset5 preset4 preset3 preset2 preset1 preset0",
        "+ loop_hold vctrl above_preset vbn vcc vddl 0 pump",
        "xabove above_n above_preset vddl 0 sg13g2_inv_1",
        "* vctrl at the run's start",
        f"vforce vctrl 0 {vctrl:.6f}",
        "* a 1 Tohm shunt on every node, without which ngspice finds no tt point for the trim DAC's cascode",
        ".options rshunt=1e12",
        ".control",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text):
    """Node voltages of the two cells and of vbn from an operating point's printout."""
    points = {}
    for line in text.splitlines():
        match = POINT.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if "#" in name or not (name.startswith(CELLS) or name in LINES):
            continue
        try:
            points[name] = float(value)
        except ValueError:
            raise spice.SimulationError(f"garbled operating point line {line.strip()!r}") from None
    missing = [name for name in REQUIRED if name not in points]
    if missing:
        raise spice.SimulationError(f"the operating point lacks {', '.join(missing)}")
    return points


def ic_lines(points, prefix="xcore."):
    """.ic lines that start each node of the point where it stands, under the instance prefix."""
    if not points:
        raise ValueError("no operating point to start from")
    words = [f"v({prefix}{name})={value:.6g}" for name, value in sorted(points.items())]
    return [".ic " + " ".join(words[k:k + 8]) for k in range(0, len(words), 8)]


def force_lines(points, prefix="xcore.", ramp=0.5e-9, release=2e-9, skip=(), conductance=0.1):
    """Sources that hold each node on its point, scaled with the supply ramp, and let go at release.

    Each is a 100 ohm pull whose strength fades to nothing over the 100 ps after release, as the loop
    deck's own vctrl force does. uic would start the internal nodes of every HBT and MOS at zero against
    their terminals at the point, where VBIC finds no first time step, so the nodes are pulled instead.
    """
    if not points:
        raise ValueError("no operating point to start from")
    if not 0 < ramp < release:
        raise ValueError(f"release at {release!r} s does not follow the {ramp!r} s ramp")
    gate = f"max(0, min(1, ({release:.4e} - time) / 100p))"
    scale = f"min(1, time / {ramp:.4e})"
    lines = []
    for index, (name, value) in enumerate(sorted(points.items())):
        if name in skip:
            continue
        node = f"{prefix}{name}"
        lines.append(f"bheld{index} {node} 0 I = {conductance:g} * (v({node}) - {value:.6g} * {scale}) * {gate}")
    return lines


def held_point(folder, codes, vctrl):
    """Run the operating point in folder and return its node voltages."""
    text = spice.run(deck(codes, vctrl), folder, "held_point")
    points = parse(text)
    print(f"held point: vbn {points['vbn']:.4f} V, tr_p {points['xpump.tr_p']:.4f} V, "
          f"tr_n {points['xpump.tr_n']:.4f} V, vbnf {points['xpump.vbnf']:.4f} V at vctrl {vctrl:.4f} V, "
          f"{len(points)} nodes", flush=True)
    return points
