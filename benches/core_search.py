"""Band and preset searches on the core's own ring, in the loop deck's warm-up

The loop bench stands in for the controller's cold-start searches. With
the pump held and vctrl forced by the bench, the warm-up first runs the
band search at the ladder midpoint, five comparisons of the ring's
frequency as search_band makes them, then moves vctrl in the chosen band
to the start's aim by two secant steps. Every trial times the core's
own ring from clk_out, so no other deck and no ratio between decks is
needed. The choices are made by ngspice's control language while the
transient pauses; afterwards choices() makes them again from the printed
trials with the tested Python searches and fails when the two differ.
"""

import math
import re

import searches

SEARCH_START = 60e-9     # the bias and the ring are within 0.1 % of settled (tt core, pump held)
BAND_TRIAL = 9e-9        # a band trial: 3 ns to settle, then 12 periods down to 2 GHz
BAND_SETTLE = 3e-9
PRESET_TRIAL = 12e-9     # a vctrl trial: 7 ns for the tail split to follow (about 3 ns), then 12 periods
PRESET_SETTLE = 7e-9
PERIODS = 12
FIRST_MOVE = 0.2         # V, the first vctrl trial's move from the midpoint toward the aim
V_LOW, V_HIGH = 0.6, 1.8  # the ladder's span
BAND_BITS = 4
TRIALS = BAND_BITS + 2   # the approximation, then the chosen band and its far neighbour

TRIAL_LINE = re.compile(r"^search: (band|vctrl) trial (\d+) at (\S+): (\S+) Hz$", re.M)
RESULT_LINE = re.compile(r"^search: (band|out_of_range|vctrl) = (\S+)$", re.M)


class SearchError(RuntimeError):
    pass


def end_time():
    """When the last trial ends and the start's vctrl is set."""
    return SEARCH_START + TRIALS * BAND_TRIAL + 2 * PRESET_TRIAL


def _measure(name, start):
    """Control lines that time PERIODS of clk_out from start, into the vector name, in Hz."""
    return [
        "let clock = v(clk_out_p) - v(clk_out_n)",
        "let edge_a = -1",
        "let edge_b = -1",
        f"meas tran edge_a when clock=0 rise=1 td={start:.6e}",
        f"meas tran edge_b when clock=0 rise={PERIODS + 1} td={start:.6e}",
        f"let {name} = {PERIODS} / (edge_b - edge_a)",
    ]


def _run_to(time):
    return ["delete all", f"stop when time > {time:.6e}", "resume"]


def _set_band(vector, vddl):
    """Alter the band register sources to the code held in vector."""
    lines = []
    for bit in range(BAND_BITS - 1, -1, -1):
        lines += [f"let band_bit = ({vddl}) * (floor({vector} / {2 ** bit}) - 2 * floor({vector} / {2 ** (bit + 1)}))",
                  f"alter vband{bit}_reg $&band_bit"]
    return lines


def _band_trial(index, vector, vddl):
    start = SEARCH_START + index * BAND_TRIAL
    return [
        *_set_band(vector, vddl),
        *_run_to(start + BAND_TRIAL),
        *_measure(f"f_trial{index}", start + BAND_SETTLE),
        f"echo search: band trial {index} at $&{vector}: $&f_trial{index} Hz",
    ]


def _vctrl_trial(index, vector):
    start = SEARCH_START + TRIALS * BAND_TRIAL + index * PRESET_TRIAL
    return [
        f"alter vpre $&{vector}",
        *_run_to(start + PRESET_TRIAL),
        *_measure(f"f_v{index}", start + PRESET_SETTLE),
        f"echo search: vctrl trial {index} at $&{vector}: $&f_v{index} Hz",
    ]


def _clip(vector):
    return [f"if {vector} < {V_LOW}", f"let {vector} = {V_LOW}", "end",
            f"if {vector} > {V_HIGH}", f"let {vector} = {V_HIGH}", "end"]


def control_lines(target, start_target, v_mid, vddl):
    """ngspice control lines of the two searches, from SEARCH_START to end_time().

    They expect the transient paused before SEARCH_START, the band ports
    driven from sources vband3_reg .. vband0_reg, and vctrl forced to the
    source vpre. The band search keeps the nearer of the chosen band and
    its far neighbour, as search_band does; out of range, it prints
    out_of_range and leaves the transient paused.
    """
    lines = [f"let target = {target:.6e}", f"let start_target = {start_target:.6e}", "let band = 0"]

    # approximate the band, a higher band being slower
    for index, bit in enumerate(2 ** b for b in range(BAND_BITS - 1, -1, -1)):
        lines += [f"let trial = band + {bit}", *_band_trial(index, "trial", vddl),
                  f"if f_trial{index} > target", "let band = trial", "end"]

    # check the chosen band and its far neighbour
    top = 2 ** BAND_BITS - 1
    lines += [*_band_trial(BAND_BITS, "band", vddl), f"let f_band = f_trial{BAND_BITS}",
              "let out_of_range = 0",
              "if f_band > target", f"if band = {top}", "let out_of_range = 1", "end",
              "let neighbour = band + 1", "else", "if band = 0", "let out_of_range = 1", "end",
              "let neighbour = band - 1", "end",
              "if out_of_range = 1", "let neighbour = band", "end",
              *_band_trial(BAND_BITS + 1, "neighbour", vddl), f"let f_neighbour = f_trial{BAND_BITS + 1}",
              "if abs(f_neighbour - target) < abs(f_band - target)",
              "let band = neighbour", "let f_band = f_neighbour", "end",
              *_set_band("band", vddl),
              "echo search: band = $&band",
              "echo search: out_of_range = $&out_of_range"]

    # move vctrl to the aim by two secant steps, from the midpoint
    lines += ["if out_of_range = 0",
              f"let v0 = {v_mid:.6f}",
              "let f0 = f_band",
              f"let v1 = v0 + {FIRST_MOVE}",
              "if f0 > start_target", f"let v1 = v0 - {FIRST_MOVE}", "end",
              *_vctrl_trial(0, "v1"),
              "let v2 = v0 + (start_target - f0) * (v1 - v0) / (f_v0 - f0)",
              *_clip("v2"),
              *_vctrl_trial(1, "v2"),
              "let v3 = v2 + (start_target - f_v1) * (v1 - v2) / (f_v0 - f_v1)",
              *_clip("v3"),
              "alter vpre $&v3",
              "echo search: vctrl = $&v3",
              "end"]
    return lines


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SearchError(f"garbled {what}: {text!r}") from None
    if not math.isfinite(value):
        raise SearchError(f"{what} is not finite: {text!r}")
    return value


def trials(text):
    """Band trials as (band, Hz) and vctrl trials as (V, Hz), in the order printed."""
    bands, vctrls = [], []
    for kind, index, point, value in TRIAL_LINE.findall(text):
        f = _number(value, f"{kind} trial {index}")
        if f <= 0:
            raise SearchError(f"{kind} trial {index} timed no clk_out edges ({value})")
        into = bands if kind == "band" else vctrls
        if int(index) != len(into):
            raise SearchError(f"{kind} trial {index} printed where trial {len(into)} was due")
        into.append((_number(point, f"{kind} trial {index} point"), f))
    for kind, into in (("band", bands), ("vctrl", vctrls)):
        if any(line.startswith(f"search: {kind} trial") for line in text.splitlines()) and not into:
            raise SearchError(f"a {kind} trial line is garbled")
    return bands, vctrls


def secant(v_a, f_a, v_b, f_b, target):
    """vctrl where the line through two trials meets the target, kept on the ladder's span."""
    if f_a == f_b:
        raise SearchError(f"two vctrl trials gave the same frequency {f_a:.6e} Hz")
    v = v_b + (target - f_b) * (v_a - v_b) / (f_a - f_b)
    return min(max(v, V_LOW), V_HIGH)


def choices(text, target, start_target, v_mid):
    """The searches' result from a run's printout, made again from its trials.

    Returns dict(band, vctrl, trials), with vctrl None out of range. Fails
    when a line is missing or garbled, or when the deck's choice differs
    from the one that searches.search_band and secant make from the same
    trials.
    """
    bands, vctrls = trials(text)
    results = {}
    for kind, value in RESULT_LINE.findall(text):
        if kind in results:
            raise SearchError(f"search: {kind} printed twice")
        results[kind] = _number(value, f"search: {kind}")
    for kind in ("band", "out_of_range"):
        if kind not in results:
            raise SearchError(f"no 'search: {kind}' line in the run's output")
    if len(bands) != TRIALS:
        raise SearchError(f"{len(bands)} band trials of {TRIALS}")
    band = int(results["band"])

    # the band search again, on the trials' frequencies
    measured = {}
    for code, f in bands:
        measured[int(code)] = f
    probe = searches.Probe(lambda code: _recorded(measured, code))
    try:
        again = searches.search_band(probe, target)
        out_of_range = False
    except searches.OutOfRange:
        again, out_of_range = None, True
    if out_of_range != bool(results["out_of_range"]):
        raise SearchError(f"the deck says out_of_range = {results['out_of_range']:g}, the search says {out_of_range}")
    if out_of_range:
        return dict(band=band, vctrl=None, trials=bands)
    if again != band:
        raise SearchError(f"the deck chose band {band}, search_band band {again} from the same trials")

    # the two secant steps again
    if "vctrl" not in results or len(vctrls) != 2:
        raise SearchError(f"{len(vctrls)} vctrl trials of 2, or no 'search: vctrl' line")
    f0 = measured[band]
    (v1, f1), (v2, f2) = vctrls
    expect_v2 = secant(v1, f1, v_mid, f0, start_target)
    expect_v3 = secant(v1, f1, v2, f2, start_target)
    if abs(v2 - expect_v2) > 1e-4 or abs(results["vctrl"] - expect_v3) > 1e-4:
        raise SearchError(f"the deck set vctrl {v2:.4f} then {results['vctrl']:.4f} V, the secant "
                          f"gives {expect_v2:.4f} then {expect_v3:.4f} V")
    return dict(band=band, vctrl=results["vctrl"], trials=bands, vctrl_trials=vctrls, f0=f0)


def _recorded(measured, code):
    if code not in measured:
        raise SearchError(f"search_band asks for band {code}, which the deck did not try")
    return measured[code]
