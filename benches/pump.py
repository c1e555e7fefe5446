"""pump and pfd testbench"""

import argparse
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import _same_length, _series, _times, edges, sample  # noqa: E402
import bias  # noqa: E402
import held_point  # noqa: E402
import searches  # noqa: E402
import spice  # noqa: E402

LEVELS = [0.8, 1.2, 1.6]
PHASES_PS = [0, 5, -5, 10, -10, 20, -20]
PERIOD = 10e-9
CAL_CURRENT = 100e-6
CAL_WIDTH = 1e-9
CAL_CHARGE = CAL_CURRENT * (CAL_WIDTH + 50e-12)
EDGE = 50e-12
# rshunt adds 1 pA at 1 V to every node
OPTIONS = ".options method=trap reltol=1e-4 vntol=1e-7 abstol=1e-13 rshunt=1e12"


# measurement

def crossings(t, v, level, direction=1):
    """Times where v crosses level, by linear interpolation; direction 1 rising, -1 falling."""
    if direction not in (1, -1):
        raise ValueError(f"direction {direction!r} is not 1 or -1")
    return edges(t, v, level, rising=direction > 0)


def value_at(t, v, when):
    return float(sample(t, v, [when])[0])


def step(t, v, before, after):
    """Change of v from one quiet instant to another."""
    return value_at(t, v, after) - value_at(t, v, before)


def slope(t, v, start, stop):
    """Least-squares slope of v between start and stop."""
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2)
    _same_length(time=t, waveform=v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("slope window lies outside the waveform")
    window = (t >= start) & (t <= stop)
    if window.sum() < 3:
        raise ValueError("too few samples for a slope")
    return float(np.polyfit(t[window], v[window], 1)[0])


def pulse_widths(t, v, level, start, stop):
    """Widths of the high pulses of v that rise between start and stop."""
    rises = crossings(t, v, level, 1)
    falls = crossings(t, v, level, -1)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return widths


def flat_top(t, v, start, stop):
    """Middle of one pump pulse: from 20 % to 80 % of the move v makes between start and stop."""
    before, after = value_at(t, v, start), value_at(t, v, stop)
    move = after - before
    if not abs(move) > 1e-3:
        raise ValueError(f"vctrl moved {move:.3g} V over the pulse, too little to find its flat top")
    times = []
    for share in (0.2, 0.8):
        found = crossings(t, v, before + share * move, 1 if move > 0 else -1)
        found = found[(found > start) & (found < stop)]
        if not found.size:
            raise ValueError(f"vctrl does not pass {share:.0%} of its move inside the pulse window")
        times.append(float(found[0]))
    if not times[0] < times[1]:
        raise ValueError("vctrl passes 80 % of its move before 20 %")
    return times[0], times[1]


def line_fit(x, y):
    """Slope, intercept and largest residual of a straight line through the points."""
    x = _series("x", x, least=2)
    y = _series("y", y, least=2)
    _same_length(x=x, y=y)
    if np.all(x == x[0]):
        raise ValueError("x holds one value only")
    gain, offset = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (gain * x + offset))))
    return float(gain), float(offset), residual


def twos_complement(code, bits=6):
    return code & ((1 << bits) - 1)


# decks

def bias_lines():
    """bias_beta with the chip's other tails on vbn, as the core biases the pump. 100 uA into one unit
    diode gave a lower vbn (1.054 V against the core's 1.083 V at tt, 0.995 against 1.038 V at ff, the
    held points of the loop bench), and with it a weaker pump than the loop's."""
    return ("xbias vbn vcc 0 bias_beta\n"
            "* gate load of the chip's CML tails, as the bias bench loads vbn\n"
            "vload load 0 1.0\n"
            f"xload load vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m={bias.LOAD_UNITS} as=3.4p ad=1.9p "
            "ps=21.36u pd=10.76u\n")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def pulses(starts, width, high="{vddl}"):
    """PWL points of 1.2 V pulses with real edges."""
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, high), (start + EDGE + width, high), (start + 2 * EDGE + width, 0)]
    return points


def code_sources(name, bits, schedule):
    """One PWL source a bit for codes that change at the given times."""
    lines = []
    for bit in range(bits):
        points = []
        for when, code in schedule:
            level = "{vddl}" if code >> bit & 1 else 0
            if points:
                points.append((when, points[-1][1]))
                points.append((when + 0.1e-9, level))
            else:
                points.append((0, level))
        lines.append(f"v{name}{bit} {name}{bit}_s 0 {pwl(points)}")
        lines.append(f"x{name}{bit} {name}{bit} {name}{bit}_s vddl 0 sg13g2_buf_1")
    return "\n".join(lines)


def deck(title, body, stop, start, preset=63, trim=0, hold_schedule=None, preset_schedule=None,
         trim_schedule=None, probes="", tmax=50e-12):
    """Bench around the pump, started from the pump's own bias point at vctrl = start."""
    # hold UP and DN low unless the body drives them
    if not driven(body, "up") or not driven(body, "dn"):
        if driven(body, "up") or driven(body, "dn"):
            raise ValueError(f"deck {title!r} drives only one of up and dn")
        body = idle_inputs() + "\n" + body

    hold = hold_schedule or [(0, 0)]
    return f"""{title}
{spice.header()}
.include {spice.STDCELL}
{spice.cells(["bias_beta", "pfd", "pump", "osc_tail"])}
vcc vcc 0 {{vdd}}
vpump vcc_pump vcc 0
vdl vddl 0 {{vddl}}
{bias_lines()}
{code_sources("trim", 6, trim_schedule or [(0, twos_complement(trim))])}
{code_sources("preset", 7, preset_schedule or [(0, preset)])}
{code_sources("loop_hold", 1, hold)}
{body}
xpump up dn trim5 trim4 trim3 trim2 trim1 trim0 preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ loop_hold0 vctrl above_preset vbn vcc_pump vddl 0 pump
xtail vctrl vbn vbm vbx vcc 0 osc_tail
xabove above_n above_preset vddl 0 sg13g2_inv_1
{OPTIONS}
* initial conditions {start}
.tran 10p {stop:.6g} 0 {tmax:.3g}
.control
run
wrdata data.txt v(vctrl) v(up) v(dn) v(above_preset) v(xpump.n6) i(vpump) {probes}
.endc
.end
"""


def bias_deck(text, start):
    """The same bench with vctrl forced, the pfd idle and an operating point only; this one converges."""
    lines = []
    for line in text.splitlines():
        if line.startswith("xpfd "):
            line = "vupidle up 0 0\nvdnidle dn 0 0"
        elif line.startswith(".tran") or line.startswith("* initial conditions"):
            continue
        lines.append(line)
    text = "\n".join(lines)
    control = text.index(".control")
    end = text.index(".endc")
    return text[:control] + f"vforce vctrl 0 {start}\n.control\nop\nprint all\n" + text[end:]


def initial_conditions(text, start, folder):
    """.ic lines for every node but the pfd's, from the bias point of the same bench."""
    output = spice.run(bias_deck(text, start), folder, "bias")
    points = {}
    for line in output.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and "#" not in parts[0] and not parts[0].startswith("xpfd.") \
                and parts[0].strip() not in ("up", "dn"):
            points[parts[0].strip()] = float(parts[1])
    points["vctrl"] = start
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in points.items())


def driven(body, node):
    """Whether a line of the bench body, not a comment, names the node."""
    return any(node in line.split() for line in body.splitlines() if not line.lstrip().startswith("*"))


def idle_inputs():
    """UP and DN low through the same buffers as the driven benches. Left floating they settle at 0.6 to
    0.9 V, which the pump's input gates take as high at ff, and both switches then conduct."""
    return ("vup up_s 0 0\nvdn dn_s 0 0\n"
            "xbup up up_s vddl 0 sg13g2_buf_1\nxbdn dn dn_s vddl 0 sg13g2_buf_1")


def calibration(start):
    """Test charge into vctrl from outside: 100 uA for 1 ns."""
    return f"ical 0 vctrl {pwl(pulses([start], CAL_WIDTH, CAL_CURRENT))}"


def pfd_front(ref_times, ring_times, arm_times, arm_width):
    return f"""vref ref_s 0 {pwl(pulses(ref_times, 2e-9))}
vring ring_s 0 {pwl(pulses(ring_times, 2e-9))}
varm arm_s 0 {pwl(pulses(arm_times, arm_width))}
xbref ref_cmos ref_s vddl 0 sg13g2_buf_1
xbring ring_cmos ring_s vddl 0 sg13g2_buf_1
xbarm arm arm_s vddl 0 sg13g2_buf_1
xpfd ref_cmos ring_cmos arm up dn ref_first vddl 0 pfd
xfirst first_n ref_first vddl 0 sg13g2_inv_1"""


def run(name, text):
    """Bias point first, then the transient clamped to it at the start: the whole bench's own operating
    point fails to converge in about one deck in two."""
    folder = spice.workdir("pump") / name
    began = time.time()
    marker = next(line for line in text.splitlines() if line.startswith("* initial conditions"))
    start = float(marker.split()[-1])
    text = text.replace(marker, initial_conditions(text, start, folder))
    spice.run(text, folder, name)
    data = spice.read_wrdata(folder / "data.txt")
    return data, time.time() - began


def columns(data):
    """wrdata writes a time column before every vector."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"wrdata of shape {data.shape}, need time and value pairs")
    t = data[:, 0]
    if any(not np.array_equal(t, data[:, 2 * k]) for k in range(1, data.shape[1] // 2)):
        raise ValueError("wrdata time columns differ")
    return t, [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]


def calibrated_capacitance(t, vctrl):
    """vctrl capacitance from the test charge at 10 ns."""
    rise = step(t, vctrl, 9e-9, 20e-9)
    if rise <= 0:
        raise ValueError(f"vctrl moved {rise:.3g} V on the test charge, need a rise")
    return CAL_CHARGE / rise


# benches

CURRENT_PULSES = dict(up=40e-9, dn=80e-9, up_short=120e-9, dn_short=150e-9)
LONG, SHORT = 1.2e-9, 0.4e-9
PULSE_SPAN = 5e-9
SWING = 0.09


def current_bench(level):
    """A long UP pulse from just below the level and a long DN pulse back through it, then two short ones."""
    p = CURRENT_PULSES
    body = f"""{calibration(10e-9)}
vup up_s 0 {pwl(pulses([p["up"]], LONG) + pulses([p["up_short"]], SHORT)[1:])}
vdn dn_s 0 {pwl(pulses([p["dn"]], LONG) + pulses([p["dn_short"]], SHORT)[1:])}
xbup up up_s vddl 0 sg13g2_buf_1
xbdn dn dn_s vddl 0 sg13g2_buf_1"""
    return deck(f"pump current at {level} V", body, 180e-9, level - SWING)


def measure_current(data):
    p = CURRENT_PULSES
    t, (vctrl, *_rest) = columns(data)
    capacitance = calibrated_capacitance(t, vctrl)
    # find each flat top from vctrl itself, since the pump's delay runs from 0.6 ns at ff to 1.2 ns at ss
    up_window = flat_top(t, vctrl, p["up"], p["up"] + PULSE_SPAN)
    dn_window = flat_top(t, vctrl, p["dn"], p["dn"] + PULSE_SPAN)
    result = dict(capacitance=capacitance,
                  up=capacitance * slope(t, vctrl, *up_window),
                  dn=-capacitance * slope(t, vctrl, *dn_window),
                  vctrl_up=value_at(t, vctrl, sum(up_window) / 2),
                  vctrl_dn=value_at(t, vctrl, sum(dn_window) / 2))
    for name in p:
        sign = -1 if name.startswith("dn") else 1
        result[f"charge_{name}"] = sign * capacitance * step(t, vctrl, p[name] - 1e-9, p[name] + 15e-9)
    return result


FIRST_PS = [150, -150]


# The arm pulse rises 0.5 ns before the compared edges and, as in the core, falls well after the
# PFD's own reset overlap (about 750 ps at ss), so the bench never cuts the pump's pulses short.
ARM_WIDTH = 2e-9


# Each compared phase is followed by two cycles at zero phase. The pump's own loops settle for longer
# than the 10 ns window of one comparison, and about 6 % of a comparison's charge reaches vctrl in the
# next two cycles; with alternating phases that charge went into the next, opposite reading.
SETTLE_CYCLES = 2


def pfd_schedule():
    """Phase of each compared cycle: every phase of the fit and of the first-edge check, each followed by
    SETTLE_CYCLES cycles at zero phase."""
    if PHASES_PS[0] != 0:
        raise ValueError("the fit's phases must start at zero phase, which gives the settle cycles' charge")
    phases = []
    for phase in PHASES_PS + FIRST_PS:
        phases += [phase] + [0] * SETTLE_CYCLES
    return phases


def compared(k):
    """Index of the k-th compared phase among the cycles of the PFD deck."""
    return k * (1 + SETTLE_CYCLES)


def phase_charges(charges, count=len(PHASES_PS)):
    """The whole charge of each of the first count compared phases: its own cycle's and its settle cycles',
    less what the settle cycles give at zero phase on their own. That is the mean of the zero phase's own
    cycle and its settle cycles, which follow cycles at zero phase only."""
    charges = _series("charges", charges, least=compared(count))
    span = 1 + SETTLE_CYCLES
    zero = float(np.mean(charges[:span]))
    return [float(np.sum(charges[compared(k):compared(k) + span]) - SETTLE_CYCLES * zero) for k in range(count)]


def pfd_bench():
    """The compared phases with their settle cycles, after two cycles at zero phase, then a missing ring
    edge and a missing reference edge."""
    first = 50e-9
    phases = pfd_schedule()
    cycles = [first + k * PERIOD for k in range(len(phases) + 2)]
    ref_times = [c for c in cycles[:-1]]
    ring_times = [c + p * 1e-12 for c, p in zip(cycles, phases)] + [cycles[-1]]
    # two cycles at zero phase settle the pump's own loops first
    warm = [first - 2 * PERIOD, first - PERIOD]
    ref_times = warm + ref_times
    ring_times = warm + ring_times
    arm_times = [c - 0.5e-9 for c in warm + cycles]
    body = calibration(10e-9) + "\n" + pfd_front(ref_times, ring_times, arm_times, ARM_WIDTH)
    probes = "v(ref_cmos) v(ring_cmos) v(arm) v(ref_first)"
    return deck("pfd and pump", body, cycles[-1] + 10e-9, 1.2, probes=probes), cycles


def measure_pfd(data, cycles):
    t, (vctrl, up, dn, _above, _tap, _supply, _ref, _ring, _arm, first) = columns(data)
    capacitance = calibrated_capacitance(t, vctrl)
    charges = [capacitance * step(t, vctrl, c - 2e-9, c + 8e-9) for c in cycles]
    widths_up = [pulse_widths(t, up, 0.6, c - 1e-9, c + ARM_WIDTH) for c in cycles]
    widths_dn = [pulse_widths(t, dn, 0.6, c - 1e-9, c + ARM_WIDTH) for c in cycles]
    firsts = [value_at(t, first, c + 4e-9) > 0.6 for c in cycles]
    return dict(capacitance=capacitance, charges=charges, widths_up=widths_up, widths_dn=widths_dn,
                firsts=firsts)


TRIM_DWELL = 300e-9


def trim_bench():
    codes = [0, -32, -16, 16, 31, 0]
    schedule = [(0, 0)] + [(20e-9 + k * TRIM_DWELL, twos_complement(c)) for k, c in enumerate(codes)]
    return deck("trim DAC", "", 20e-9 + len(codes) * TRIM_DWELL, 1.2, trim_schedule=schedule,
                tmax=1e-9), codes, schedule


def measure_trim(data, codes, schedule, capacitance):
    if len(schedule) != len(codes) + 1:
        raise ValueError(f"{len(schedule)} schedule entries for {len(codes)} codes, need one more")
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise ValueError(f"capacitance {capacitance!r} is not a positive value")
    if 0 not in codes:
        raise ValueError("no code 0 to give the zero current")
    t, (vctrl, *_rest) = columns(data)
    currents = []
    for when, _code in schedule[1:]:
        # the sink gates settle in about 60 ns
        currents.append(capacitance * slope(t, vctrl, when + TRIM_DWELL / 2, when + TRIM_DWELL - 2e-9))
    zero = float(np.mean([i for c, i in zip(codes, currents) if c == 0]))
    signed = [(c, i) for c, i in zip(codes, currents) if c != 0]
    lsb, _offset, residual = line_fit([c for c, _ in signed], [i for _, i in signed])
    return dict(currents=currents, lsb=lsb, zero=zero, residual=residual)


def ladder_bench():
    """Tap at three codes with the loop held, then vctrl swept through the tap at code 64."""
    codes = [0, 64, 127, 64]
    dwell = 400e-9
    presets = [(k * dwell, c) for k, c in enumerate(codes)]
    release = 4 * dwell
    ramp = 1e-6
    current = 1.5e-12 * 0.1 / ramp
    sweep = release + 20e-9
    # down 0.1 V, up 0.2 V through the tap, down 0.2 V through it again, slow against the comparator
    points = [(0, 0), (release, 0), (release + 1e-9, -current), (sweep + ramp, -current),
              (sweep + ramp + 1e-9, current), (sweep + 3 * ramp, current), (sweep + 3 * ramp + 1e-9, -current),
              (sweep + 5 * ramp, -current), (sweep + 5 * ramp + 1e-9, 0)]
    body = f"isweep 0 vctrl {pwl(points)}"
    stop = sweep + 5 * ramp + 50e-9
    return deck("preset ladder and comparator", body, stop, 0.6, hold_schedule=[(0, 1), (release, 0)],
                preset_schedule=presets, tmax=1e-9), codes, dwell, sweep, stop


def measure_ladder(data, codes, dwell, sweep, stop):
    t, (vctrl, _up, _dn, above, tap, *_rest) = columns(data)
    taps = [value_at(t, tap, (k + 1) * dwell - 1e-9) for k in range(3)]
    settle = [value_at(t, vctrl, (k + 1) * dwell - 1e-9) - taps[k] for k in range(3)]
    rises = crossings(t, above, 0.6, 1)
    falls = crossings(t, above, 0.6, -1)
    rise = rises[rises > sweep]
    fall = falls[falls > sweep]

    # a comparator that never trips gives no trip figures
    if not rise.size or not fall.size:
        raise ValueError("above_preset does not both rise and fall during the sweep")
    trip_up = value_at(t, vctrl, rise[0]) - value_at(t, tap, rise[0])
    trip_down = value_at(t, vctrl, fall[0]) - value_at(t, tap, fall[0])
    ramp = (stop - 50e-9 - sweep) / 5
    low_before = value_at(t, above, sweep + ramp) < 0.3
    high_after = value_at(t, above, sweep + 3 * ramp) > 0.9
    low_end = value_at(t, above, stop - 1e-9) < 0.3
    correct = bool(low_before and high_after and low_end)
    return dict(taps=taps, settle=settle, trip_up=trip_up, trip_down=trip_down, correct=correct)


TRIM_LOW, TRIM_HIGH = -32, 31


def trim_ends(codes, currents, icp, period=PERIOD):
    """Mean current a code between the end codes, and the lock point's move at each end (I_t * T_ref / I_cp)."""
    currents = _series("trim currents", currents)
    codes = [int(c) for c in codes]
    if len(codes) != currents.size:
        raise ValueError(f"{len(codes)} codes for {currents.size} trim currents")
    if not np.isfinite(icp) or icp <= 0:
        raise ValueError(f"pump current {icp!r} is not a positive value")
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"reference period {period!r} is not a positive value")
    ends = {}
    for end in (TRIM_LOW, TRIM_HIGH):
        found = [i for c, i in zip(codes, currents) if c == end]
        if not found:
            raise ValueError(f"no trim current at code {end}")
        ends[end] = float(np.mean(found))
    return dict(step=(ends[TRIM_HIGH] - ends[TRIM_LOW]) / (TRIM_HIGH - TRIM_LOW),
                reach_low=ends[TRIM_LOW] * period / icp, reach_high=ends[TRIM_HIGH] * period / icp)


HELD_CODES = [TRIM_LOW, 0, TRIM_HIGH]
HELD_DWELL = 400e-9


def held_trim_bench():
    """The loop held on the midpoint tap while the trim steps through both end codes."""
    start = searches.LADDER_ZERO + searches.LADDER_STEP * searches.MIDPOINT
    schedule = [(k * HELD_DWELL, twos_complement(c)) for k, c in enumerate(HELD_CODES)]
    return deck("trim DAC with the loop held", "", len(HELD_CODES) * HELD_DWELL, round(start, 4),
                preset=searches.MIDPOINT, hold_schedule=[(0, 1)], trim_schedule=schedule,
                probes="v(xpump.vdum)", tmax=1e-9), HELD_CODES, HELD_DWELL


def measure_held(data, codes, dwell):
    """At the end of each code's dwell: vctrl less the ladder tap, vctrl's move from its value at code 0,
    and vdum less vctrl.

    The move is what catches a trim current through the hold gate: that current pulls the tap itself
    along, so vctrl less the tap shows only the gate's own drop.
    """
    if 0 not in codes:
        raise ValueError("no code 0 to measure the held vctrl from")
    if not np.isfinite(dwell) or dwell <= 0:
        raise ValueError(f"dwell {dwell!r} is not a positive time")
    t, vectors = columns(data)
    if len(vectors) != 7:
        raise ValueError(f"{len(vectors)} vectors in the held data, need the deck's six and vdum")
    vctrl, _up, _dn, _above, tap, _supply, dummy = vectors
    ends = [(k + 1) * dwell - 1e-9 for k in range(len(codes))]
    held = [value_at(t, vctrl, end) for end in ends]
    offsets = [v - value_at(t, tap, end) for v, end in zip(held, ends)]
    dummies = [value_at(t, dummy, end) - v for v, end in zip(held, ends)]
    zero = held[list(codes).index(0)]
    return dict(offsets=offsets, moves=[v - zero for v in held], dummies=dummies)


# drift after power-up

DRIFT_RAMP = 0.5e-9
DRIFT_RELEASE = 2e-9
DRIFT_HOLD = 30e-9
DRIFT_STOP = 520e-9
DRIFT_STEP = 50e-12
DRIFT_SWITCHING = 5e-9
DRIFT_WINDOWS = [35e-9, 40e-9, 50e-9, 100e-9, 200e-9, 300e-9, 400e-9, 500e-9]
DRIFT_LIMIT = 20e-9
DRIFT_NODES = ["vbnf", "vbp", "vrep", "vdum", "vbp_a", "vbn_a", "vbpa", "tr_p", "tr_n", "n6"]
SETTLE_TOLERANCE = 1e-3


def instance_nodes(words):
    """Node names of one instance line: between the name and the model, which precedes the first parameter."""
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    return words[1:end - 1]


def gate_devices(text, subckt, node, other):
    """Names of the devices of subckt whose nodes include both node and other."""
    inside = False
    names = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and not words[0].startswith(("*", "+", ".")):
            nodes = instance_nodes(words)
            if node in nodes and other in nodes:
                names.append(words[0].lower())
    if not names:
        raise ValueError(f"no device of {subckt} lies between {node} and {other}")
    return names


def probe_node(text, subckt, node):
    """The netlist with a 0 V source between node and every device of subckt on it, and those devices.

    Each device keeps its own copy of the node, node_<device>, fed through vprobe_<device>, so the
    source's current is the current from the node into that device. Devices are (name, model) pairs.
    """
    lines = text.splitlines()
    found_subckt = False
    inside = False
    devices = []
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            found_subckt = inside = True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and not words[0].startswith(("*", "+", ".")) and node in instance_nodes(words):
            # a continued instance line would keep the node on its next line
            if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                raise ValueError(f"{words[0]} continues on a second line, which the probe cannot follow")
            name = words[0].lower()
            nodes = instance_nodes(words)
            words = [words[0]] + [f"{node}_{name}" if word == node else word for word in nodes] + words[1 + len(nodes):]
            out += [" ".join(words), f"vprobe_{name} {node} {node}_{name} 0"]
            devices.append((name, words[1 + len(nodes)]))
            continue
        out.append(line)
    if not found_subckt:
        raise ValueError(f"no .subckt {subckt} in the netlist")
    if not devices:
        raise ValueError(f"no device of {subckt} is on {node}")
    return "\n".join(out) + "\n", devices


def mean_current(t, current, start, stop):
    """Time average of a current over a window, from its trapezoid integral."""
    t = _times("time", t, least=2)
    current = _series("current", current, least=2)
    _same_length(time=t, current=current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("current window lies outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.r_[start, t[inside], stop]
    values = np.r_[np.interp(start, t, current), current[inside], np.interp(stop, t, current)]
    return float(np.trapezoid(values, times) / (stop - start))


def settled_at(t, v, tolerance, start=None):
    """Last time after start (by default the first sample) at which v lies more than tolerance from its
    value at the end."""
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2)
    _same_length(time=t, waveform=v)
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance!r} is not positive")
    start = t[0] if start is None else start
    if not t[0] <= start < t[-1]:
        raise ValueError("start lies outside the waveform")
    outside = np.nonzero((t >= start) & (np.abs(v - v[-1]) > tolerance))[0]
    if not outside.size:
        return float(start)

    # interpolate where the last excursion comes back inside
    last = outside[-1]
    before, after = abs(v[last] - v[-1]), abs(v[last + 1] - v[-1])
    return float(t[last] + (before - tolerance) / (before - after) * (t[last + 1] - t[last]))


def drift_bench(preset=searches.MIDPOINT, hold=DRIFT_HOLD, stop=DRIFT_STOP, tmax=DRIFT_STEP, points=None,
                release=DRIFT_RELEASE):
    """bias_beta and the pump with the supplies ramped, the ladder holding vctrl until hold, then vctrl
    left alone. points, the held operating point, starts every node of the two cells there, pulled
    onto it until release."""
    text = spice.cells(["bias_beta", "pump"])
    hold_gate = gate_devices(text, "pump", "vctrl", "n6")
    cells, devices = probe_node(text, "pump", "vctrl")
    start = searches.LADDER_ZERO + searches.LADDER_STEP * preset
    nodes = " ".join(f"v(xpump.{node})" for node in DRIFT_NODES)
    currents = " ".join(f"i(v.xpump.vprobe_{name})" for name, _model in devices)
    copies = " ".join(f"v(xpump.vctrl_{name})={start:.4f}" for name, _model in devices)
    held = ["* bias and pump from zero"]
    if points is not None:
        if not release < hold:
            raise ValueError(f"the held point is let go at {release!r} s, after the pump's release at {hold!r} s")
        skip = {"xpump.vctrl", "xpump.xc1.1"}
        held = ["* bias and pump pulled onto their held operating point until the release",
                *held_point.force_lines(points, prefix="", ramp=DRIFT_RAMP, release=release, skip=skip)]
    held = "\n".join(held)
    text = f"""pump drift after power-up
{spice.header()}
.include {spice.STDCELL}
{cells}
* supplies ramped from zero, as in the loop deck
vcc vcc 0 pwl(0 0 {DRIFT_RAMP:.3g} {{vdd}})
vdl vddl 0 pwl(0 0 {DRIFT_RAMP:.3g} {{vddl}})

* bias with the chip's tails on vbn
xbias vbn vcc 0 bias_beta
vload load 0 1.0
xload load vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m={bias.LOAD_UNITS} as=3.4p ad=1.9p ps=21.36u pd=10.76u

* codes, loop_hold and an idle pfd
{idle_inputs()}
{code_sources("trim", 6, [(0, 0)])}
{code_sources("preset", 7, [(0, preset)])}
{code_sources("loop_hold", 1, [(0, 1), (hold, 0)])}
xpump up dn trim5 trim4 trim3 trim2 trim1 trim0 preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ loop_hold0 vctrl above_preset vbn vcc vddl 0 pump
{held}

* vctrl starts on the tap, on both of the loop capacitor's nodes and on every probed copy
.ic v(vctrl)={start:.4f} v(xpump.xc1.1)={start:.4f}
.ic {copies}
.options method=trap
.control
tran 1p {stop:.6g} 0 {tmax:.4g} uic
wrdata data.txt v(vctrl) v(vbn) {nodes} {currents}
.endc
.end
"""
    return text, devices, hold_gate


def measure_drift(data, devices, hold_gate=(), windows=DRIFT_WINDOWS, span=PERIOD, start=DRIFT_HOLD):
    """vctrl's move and the current into the loop capacitor in each window, each device's current into
    vctrl, the pump's own current into vctrl (every device but the loop capacitor and the hold gate),
    and each probed node's settling time."""
    t, vectors = columns(data)
    expected = 2 + len(DRIFT_NODES) + len(devices)
    if len(vectors) != expected:
        raise ValueError(f"{len(vectors)} vectors in the drift data, need {expected}")
    vctrl, vbn = vectors[:2]
    nodes = dict(zip(["vbn"] + DRIFT_NODES, [vbn] + vectors[2:2 + len(DRIFT_NODES)]))
    probes = vectors[2 + len(DRIFT_NODES):]
    capacitors = [k for k, (_name, model) in enumerate(devices) if model == "cap_cmim"]
    if len(capacitors) != 1:
        raise ValueError(f"{len(capacitors)} cap_cmim devices on vctrl, need the loop capacitor alone")
    loop_cap = capacitors[0]
    names = [name for name, _model in devices]
    stray = [name for name in hold_gate if name not in names]
    if stray:
        raise ValueError(f"hold gate devices {', '.join(stray)} are not on vctrl")

    # Read window means only: at 50 ps steps trap leaves a point-to-point ring of about 400 nA on
    # the capacitor's current, which averages out over a window.
    rows = []
    for begin in windows:
        end = begin + span
        # a probe's current runs from vctrl into its device
        into = {name: -mean_current(t, probe, begin, end) for (name, _model), probe in zip(devices, probes)}
        capacitor = -into.pop(devices[loop_cap][0])
        pump = sum(current for name, current in into.items() if name not in hold_gate)
        rows.append(dict(start=begin, move=step(t, vctrl, begin, end), capacitor=capacitor, pump=pump,
                         devices=into))
    settle = {name: settled_at(t, v, SETTLE_TOLERANCE) for name, v in nodes.items()}
    charge = mean_current(t, probes[loop_cap], start, t[-1]) * (t[-1] - start)
    # the switching charge of the release, from every device but the hold gate
    switched = sum(-mean_current(t, probe, start, start + DRIFT_SWITCHING) * DRIFT_SWITCHING
                   for (name, model), probe in zip(devices, probes) if model != "cap_cmim" and name not in hold_gate)
    return dict(rows=rows, settle=settle, release=value_at(t, vctrl, start), charge=charge, switched=switched,
                move=value_at(t, vctrl, t[-1]) - value_at(t, vctrl, start),
                worst=max((row["pump"] for row in rows), key=abs))


def drift_main(tmax, from_zero=False):
    c = spice.corner()
    folder = spice.workdir("pump_drift") / f"max_step_{tmax * 1e12:g}ps"
    start = "zero" if from_zero else "the held operating point"
    print(f"drift: corner {c['name']}, preset {searches.MIDPOINT}, trim 0, started from {start}, loop_hold low at "
          f"{DRIFT_HOLD * 1e9:.0f} ns, run to {DRIFT_STOP * 1e9:.0f} ns with {tmax * 1e12:.3g} ps steps at most",
          flush=True)
    began = time.time()
    points = None
    if not from_zero:
        vctrl = searches.LADDER_ZERO + searches.LADDER_STEP * searches.MIDPOINT
        points = held_point.held_point(folder / "held", dict(trim=0, preset=searches.MIDPOINT), vctrl)
    text, devices, hold_gate = drift_bench(preset=searches.MIDPOINT, tmax=tmax, points=points)
    spice.run(text, folder, "drift")
    print(f"drift: run took {time.time() - began:.0f} s", flush=True)
    result = measure_drift(spice.read_wrdata(folder / "data.txt"), devices, hold_gate)

    # print each window with the devices that carry most of the current
    print(f"drift: the pump's current is every device's on vctrl but the loop capacitor's and the hold gate's "
          f"({', '.join(hold_gate)}), whose current after the release is its own switching charge")
    print("window_ns  vctrl_mv  loop_cap_na  pump_na  largest currents into vctrl (nA)")
    for row in result["rows"]:
        largest = sorted(row["devices"].items(), key=lambda item: -abs(item[1]))[:3]
        named = "  ".join(f"{name} {current * 1e9:+.1f}" for name, current in largest)
        print(f"{row['start'] * 1e9:9.0f}  {row['move'] * 1e3:+8.3f}  {row['capacitor'] * 1e9:+11.1f}  "
              f"{row['pump'] * 1e9:+7.1f}  {named}")

    # print the figures
    print(f"drift_vctrl_release_v = {result['release']:.4f}")
    print(f"drift_vctrl_move_mv = {result['move'] * 1e3:.2f}")
    print(f"drift_charge_fc = {result['charge'] * 1e15:.1f}")
    print(f"drift_release_fc = {result['switched'] * 1e15:.2f}")
    for row in result["rows"]:
        tag = f"{row['start'] * 1e9:.0f}ns"
        print(f"drift_mv_{tag} = {row['move'] * 1e3:.3f}")
        print(f"drift_na_{tag} = {row['capacitor'] * 1e9:.1f}")
        print(f"drift_pump_na_{tag} = {row['pump'] * 1e9:.1f}")
    for name, when in result["settle"].items():
        print(f"settle_ns_{name} = {when * 1e9:.0f}")
    print(f"drift_worst_na = {result['worst'] * 1e9:.1f}")
    met = abs(result["worst"]) < DRIFT_LIMIT
    print(f"drift: the release puts {result['switched'] * 1e15:.2f} fC into vctrl in its first "
          f"{DRIFT_SWITCHING * 1e9:.0f} ns, then the pump puts at most {abs(result['worst']) * 1e9:.1f} nA into vctrl "
          f"in any window from {DRIFT_WINDOWS[0] * 1e9:.0f} ns, {'under' if met else 'over'} "
          f"{DRIFT_LIMIT * 1e9:.0f} nA", flush=True)
    return 0 if met else 1


def main():
    parser = argparse.ArgumentParser(description="Pump and PFD figures, or vctrl's drift after power-up")
    parser.add_argument("--drift", action="store_true",
                        help="run bias_beta and the pump from their held operating point and report vctrl's drift "
                             "instead")
    parser.add_argument("--from-zero", action="store_true",
                        help="start the drift run from zero, with no held operating point")
    parser.add_argument("--max-step", type=float, default=DRIFT_STEP,
                        help="largest time step of the drift run in s (default %(default)g)")
    args = parser.parse_args()
    if args.drift:
        return drift_main(args.max_step, args.from_zero)

    spice.behind_loop()
    print(f"corner {spice.corner_name()}", flush=True)
    jobs = {f"current_{level}": current_bench(level) for level in LEVELS}
    pfd_text, cycles = pfd_bench()
    trim_text, codes, schedule = trim_bench()
    ladder_text, ladder_codes, dwell, sweep, stop = ladder_bench()
    held_text, held_codes, held_dwell = held_trim_bench()
    jobs.update(pfd=pfd_text, trim=trim_text, ladder=ladder_text, held=held_text)

    # run two decks at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name, text) for name, text in jobs.items()}
        results = {}
        for name, future in futures.items():
            results[name] = future.result()
            print(f"{name}: {results[name][1]:.0f} s", flush=True)

    # measure the currents at three levels
    currents = {level: measure_current(results[f"current_{level}"][0]) for level in LEVELS}
    for level, c in currents.items():
        tag = f"{level:.1f}".replace(".", "v")
        mismatch = 200 * (c["up"] - c["dn"]) / (c["up"] + c["dn"])
        print(f"vctrl_up_{tag} = {c['vctrl_up']:.3f}")
        print(f"vctrl_dn_{tag} = {c['vctrl_dn']:.3f}")
        print(f"icp_up_ua_{tag} = {c['up'] * 1e6:.1f}")
        print(f"icp_dn_ua_{tag} = {c['dn'] * 1e6:.1f}")
        print(f"mismatch_pct_{tag} = {mismatch:.2f}")
        print(f"charge_up_1200ps_fc_{tag} = {c['charge_up'] * 1e15:.1f}")
        print(f"charge_dn_1200ps_fc_{tag} = {c['charge_dn'] * 1e15:.1f}")
        print(f"charge_up_400ps_fc_{tag} = {c['charge_up_short'] * 1e15:.1f}")
        print(f"charge_dn_400ps_fc_{tag} = {c['charge_dn_short'] * 1e15:.1f}")
    mid = currents[1.2]
    icp = (mid["up"] + mid["dn"]) / 2
    print(f"cap_pf = {mid['capacitance'] * 1e12:.3f}")
    print(f"icp_ua = {icp * 1e6:.1f}")

    # measure the pfd through the pump
    pfd = measure_pfd(results["pfd"][0], cycles)
    whole = phase_charges(pfd["charges"])
    for phase, charge in zip(PHASES_PS, whole):
        sign = "m" if phase < 0 else "p"
        print(f"charge_fc_{sign}{abs(phase)}ps = {charge * 1e15:.2f}")
    gain, offset, residual = line_fit(PHASES_PS, whole)
    print(f"pfd_gain_fc_per_ps = {gain * 1e15:.3f}")
    print(f"vctrl_step_uv_per_ps = {gain / pfd['capacitance'] * 1e6:.1f}")
    print(f"static_offset_ps = {whole[0] / icp * 1e12:.2f}")
    print(f"zero_charge_phase_ps = {-offset / gain:.2f}")
    print(f"dead_zone_residual_fc = {residual * 1e15:.2f}")
    reset = pfd["widths_dn"][0]
    print(f"pfd_reset_ps = {reset[0] * 1e12:.1f}" if reset else "pfd_reset_ps = nan")
    missing = compared(len(PHASES_PS) + len(FIRST_PS))
    missing_up = pfd["widths_up"][missing]
    missing_dn = pfd["widths_dn"][missing + 1]
    print(f"missing_ring_up_width_ps = {missing_up[0] * 1e12:.0f}" if missing_up else "missing_ring_up_width_ps = nan")
    print(f"missing_ref_dn_width_ps = {missing_dn[0] * 1e12:.0f}" if missing_dn else "missing_ref_dn_width_ps = nan")
    print(f"missing_ring_step_mv = {pfd['charges'][missing] / pfd['capacitance'] * 1e3:.1f}")
    print(f"missing_ref_step_mv = {pfd['charges'][missing + 1] / pfd['capacitance'] * 1e3:.1f}")
    seen = [pfd["firsts"][compared(len(PHASES_PS) + k)] for k in range(len(FIRST_PS))]
    print(f"ref_first_correct = {int(seen == [p > 0 for p in FIRST_PS])}")

    # measure the trim DAC
    trim = measure_trim(results["trim"][0], codes, schedule, mid["capacitance"])
    print(f"trim_lsb_na = {trim['lsb'] * 1e9:.2f}")
    print(f"trim_zero_na = {trim['zero'] * 1e9:.2f}")
    print(f"trim_range_ps = {31 * trim['lsb'] * PERIOD / gain:.1f}")
    print(f"trim_nonlinearity_na = {trim['residual'] * 1e9:.2f}")
    ends = trim_ends(codes, trim["currents"], icp)
    print(f"trim_step_na = {ends['step'] * 1e9:.2f}")
    print(f"trim_reach_low_ps = {ends['reach_low'] * 1e12:.1f}")
    print(f"trim_reach_high_ps = {ends['reach_high'] * 1e12:.1f}")

    # measure vctrl against the tap with the loop held at the trim's ends
    held = measure_held(results["held"][0], held_codes, held_dwell)
    for code, offset, move, dummy in zip(held_codes, held["offsets"], held["moves"], held["dummies"]):
        tag = f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"
        print(f"held_offset_mv_{tag} = {offset * 1e3:.2f}")
        if code:
            print(f"held_move_mv_{tag} = {move * 1e3:.2f}")
        print(f"held_vdum_mv_{tag} = {dummy * 1e3:.2f}")

    # measure the ladder and comparator
    ladder = measure_ladder(results["ladder"][0], ladder_codes, dwell, sweep, stop)
    for code, tap in zip(ladder_codes, ladder["taps"]):
        print(f"ladder_tap_v_{code} = {tap:.4f}")
    print(f"hold_settle_mv = {max(abs(s) for s in ladder['settle']) * 1e3:.2f}")
    print(f"comparator_trip_up_mv = {ladder['trip_up'] * 1e3:.2f}")
    print(f"comparator_trip_down_mv = {ladder['trip_down'] * 1e3:.2f}")
    print(f"above_preset_correct = {int(ladder['correct'])}")

    # report supply current and run time
    supply = results["current_1.2"][0]
    t, cols = columns(supply)
    print(f"pump_supply_ua = {-np.mean(cols[5][(t > 25e-9) & (t < 38e-9)]) * 1e6:.0f}")
    print(f"run_seconds_max = {max(r[1] for r in results.values()):.0f}")


if __name__ == "__main__":
    sys.exit(main())
