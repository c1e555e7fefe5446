"""Core model parameters from block runs"""

import argparse
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pump  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402
from measure import _same_length, _series  # noqa: E402

BANDS = range(16)
V_MID = 1.2
VCTRL_MIN = 0.6
VCTRL_MAX = 1.8
KV_BAND = 8
KV_VCTRL = (0.6, 0.9, 1.5, 1.8)
REF_PERIOD = 10e-9
LADDER_CODES = (0, 64, 127)
LADDER_DWELL = 400e-9
TRIM_CODES = (0, -16, 16)

# Values no short block run gives, kept from the tt runs named in the generated file
RING_TC_PER_K = 170e-6
LADDER_TAU_PS = 100000.0
COMPARATOR_OFFSET_V = 0.0
PFD_OFFSETS_PS = {24: -6.0, 27: -7.1, 30: -7.9}
SAMPLER_STEP_PS = 0.88
SAMPLER_SKEW_PS = 31.0
SAMPLER_NOISE_PS = 0.5
MUX_PATH_PS = 0.0


# Bounds of log(kv / centre) in 1/V and of log(span) below and above the centre for the tuning fit
LOG_LOW = np.log([1e-3, 1e-3, 1e-3])
LOG_HIGH = np.log([10.0, 1.0, 1.0])


class BlockError(RuntimeError):
    pass


# Fits

def band_table(freqs):
    """Band centres in Hz for codes 0 to 15, and the codes not slower than the code before them.

    Code 0 should be the fastest. A band out of order is a circuit result that the model must
    carry, so it is returned rather than refused.
    """
    freqs = _series("band frequencies", freqs, least=len(BANDS))
    if freqs.size != len(BANDS):
        raise ValueError(f"{freqs.size} band frequencies, need {len(BANDS)}")
    if np.any(freqs <= 0):
        raise ValueError("a band frequency is not positive")
    out_of_order = [code for code in range(1, freqs.size) if freqs[code] >= freqs[code - 1]]
    return freqs, out_of_order


def tanh_curve(offsets, centre, kv, span_low, span_high=None):
    """The model's ring: the centre, tuned at kv around it and saturating at span_low of it below and
    span_high above (span_low on both sides when span_high is not given)."""
    offsets = np.asarray(offsets, dtype=float)
    span = np.where(offsets < 0, span_low, span_low if span_high is None else span_high)
    return centre * (1.0 + span * np.tanh(kv * offsets / (centre * span)))


def tuning_fit(vctrl, freqs, v_mid=V_MID):
    """K_v in Hz/V and the spans below and above the centre as a share of it, from one band's points.

    The point at v_mid fixes the centre. The others come from a least-squares fit of the tanh curve
    in log(kv) and the log of each span, which keeps all three positive. The ring saturates sooner
    above the centre than below it at ff: band 8 moves 4.4, 4.4, 4.6 and 3.1 % of its centre over the
    0.3 V steps from 0.6 to 1.8 V (make blocks CORNER=ff on the cells of 9b1051b, schematic), which one
    span can't follow within 0.5 %.
    """
    vctrl = _series("vctrl", vctrl, least=3)
    freqs = _series("frequencies", freqs, least=3)
    _same_length(vctrl=vctrl, frequencies=freqs)
    if np.any(freqs <= 0):
        raise ValueError("a frequency is not positive")
    middle = np.isclose(vctrl, v_mid, atol=1e-6)
    if middle.sum() != 1:
        raise ValueError(f"need exactly one point at vctrl = {v_mid} V")
    if len(np.unique(vctrl)) != vctrl.size:
        raise ValueError("a vctrl point is repeated")
    if np.sum(vctrl < v_mid) < 1 or np.sum(vctrl > v_mid) < 1:
        raise ValueError("need points on both sides of the centre")
    centre = float(freqs[middle][0])
    offsets = vctrl - v_mid
    target = freqs / centre - 1.0
    below = offsets < 0

    # start from the steepest chord and the widest point on each side
    order = np.argsort(np.abs(offsets))
    slope = float(np.polyfit(offsets[order[:3]], target[order[:3]], 1)[0])
    if slope <= 0:
        raise ValueError("the frequency does not rise with vctrl")
    widest = [1.5 * float(np.max(np.abs(target[side]))) for side in (below, ~below)]
    params = np.clip(np.log([slope, *widest]), LOG_LOW, LOG_HIGH)

    def residual(p):
        k, low, high = np.exp(p)
        s = np.where(below, low, high)
        return s * np.tanh(k * offsets / s) - target

    # Gauss-Newton with halving steps
    for _ in range(200):
        r = residual(params)
        jacobian = np.empty((offsets.size, params.size))
        for column in range(params.size):
            nudge = np.zeros(params.size)
            nudge[column] = 1e-6
            jacobian[:, column] = (residual(params + nudge) - r) / 1e-6
        step = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        cost = float(r @ r)
        scale = 1.0
        while scale > 1e-6:
            trial = np.clip(params + scale * step, LOG_LOW, LOG_HIGH)
            if float(residual(trial) @ residual(trial)) < cost:
                break
            scale /= 2
        else:
            break
        params = trial
        if np.max(np.abs(scale * step)) < 1e-10:
            break
    k, low, high = np.exp(params)
    worst = float(np.max(np.abs(residual(params))))
    if worst > 0.005:
        raise ValueError(f"the tanh curve misses a point by {100 * worst:.2f} % of the centre")
    return dict(centre=centre, kv=float(k) * centre, span_low=float(low), span_high=float(high), residual=worst)


def ladder_fit(codes, taps):
    """Tap at code 0 and the step a code, from a straight line through the taps."""
    codes = _series("codes", codes, least=2)
    taps = _series("taps", taps, least=2)
    _same_length(codes=codes, taps=taps)
    step, zero, residual = pump.line_fit(codes, taps)
    if step <= 0:
        raise ValueError(f"the ladder falls {-step:.3g} V a code, need a rise")
    if residual > 0.25 * step * (codes.max() - codes.min()) / (codes.size - 1):
        raise ValueError(f"ladder taps lie up to {residual:.3g} V off a straight line")
    return dict(zero=zero, step=step, residual=residual)


def pump_gain(phases_ps, charges, capacitance):
    """vctrl a ps of PFD error, in V/ps, and the charge a ps, from the charge of each phase."""
    phases_ps = _series("phases", phases_ps, least=2)
    charges = _series("charges", charges, least=2)
    _same_length(phases=phases_ps, charges=charges)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise ValueError(f"capacitance {capacitance!r} is not a positive value")
    gain, _offset, residual = pump.line_fit(phases_ps, charges)
    if gain <= 0:
        raise ValueError("a later ring edge gives less charge, so the PFD or pump is reversed")

    # A pump that barely answers the phase gives a gain too small to divide by
    swing = gain * float(phases_ps.max() - phases_ps.min())
    if residual > 0.25 * swing:
        raise ValueError(f"the charge lies up to {residual * 1e15:.2f} fC off a line of "
                         f"{gain * 1e15:.4f} fC/ps, so the PFD and pump give no usable gain")
    return dict(volts_per_ps=gain / capacitance, charge_per_ps=gain)


def trim_step(lsb, charge_per_ps, period=REF_PERIOD):
    """Lock point move in ps a trim code: the code's charge a cycle, cancelled by PFD error."""
    for name, value in (("trim current", lsb), ("PFD charge a ps", charge_per_ps), ("period", period)):
        if not np.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a number")
    if charge_per_ps <= 0 or period <= 0:
        raise ValueError("the PFD charge a ps and the period must be positive")
    if lsb == 0:
        raise ValueError("the trim DAC gives no current")
    return -lsb * period / charge_per_ps


# Runs

def ring_point(folder, band, vctrl):
    """Ring frequency in Hz at one band and vctrl."""
    name = f"ring_b{band:02d}_v{vctrl:.2f}"
    path = folder / name
    ring.run_point(path, band, vctrl)
    data = spice.read_wrdata(path / "ring.txt")
    nodes = data[:, 1::2]
    try:
        return ring.frequency(data[:, 0], nodes[:, 4] - nodes[:, 5], ring.SETTLE)
    except ValueError as error:
        raise BlockError(f"{name}: the ring stopped ({error})") from None


def pump_run(folder, name, text):
    """A pump deck from its own bias point, as the pump bench runs it, in this run's folder."""
    path = folder / name
    marker = next(line for line in text.splitlines() if line.startswith("* initial conditions"))
    start = float(marker.split()[-1])
    text = text.replace(marker, pump.initial_conditions(text, start, path))
    spice.run(text, path, name)
    return spice.read_wrdata(path / "data.txt")


def ladder_deck():
    schedule = [(k * LADDER_DWELL, code) for k, code in enumerate(LADDER_CODES)]
    return pump.deck("preset ladder, loop held", "", len(LADDER_CODES) * LADDER_DWELL, VCTRL_MIN,
                     hold_schedule=[(0, 1)], preset_schedule=schedule, tmax=1e-9)


def ladder_taps(data):
    t, (_vctrl, _up, _dn, _above, tap, *_rest) = pump.columns(data)
    return [pump.value_at(t, tap, (k + 1) * LADDER_DWELL - 1e-9) for k in range(len(LADDER_CODES))]


def trim_deck():
    schedule = [(0, 0)] + [(20e-9 + k * pump.TRIM_DWELL, pump.twos_complement(code))
                           for k, code in enumerate(TRIM_CODES)]
    text = pump.deck("trim DAC", "", 20e-9 + len(TRIM_CODES) * pump.TRIM_DWELL, V_MID,
                     trim_schedule=schedule, tmax=1e-9)
    return text, schedule


def simulate(folder, jobs=2):
    """Every block run at this corner; returns the fitted values."""
    pfd_text, cycles = pump.pfd_bench()
    trim_text, trim_schedule = trim_deck()
    points = [(band, V_MID) for band in BANDS] + [(KV_BAND, v) for v in KV_VCTRL]
    tasks = {("pump", "pfd"): (pump_run, folder, "pfd", pfd_text),
             ("pump", "ladder"): (pump_run, folder, "ladder", ladder_deck()),
             ("pump", "trim"): (pump_run, folder, "trim", trim_text)}
    tasks.update({("ring", point): (ring_point, folder, *point) for point in points})
    print(f"blocks at {spice.corner_name()}: {len(tasks)} runs, {jobs} at a time, in {folder}", flush=True)

    # run the decks
    results = {}
    begun = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(call, *args) for key, (call, *args) in tasks.items()}
        for key, future in futures.items():
            results[key] = future.result()
            kind, what = key
            if kind == "ring":
                print(f"  ring band {what[0]:2d} vctrl {what[1]:.2f}: {results[key] / 1e9:.4f} GHz", flush=True)
            else:
                print(f"  {what}: done at {time.time() - begun:.0f} s", flush=True)

    # fit the ring
    table, out_of_order = band_table([results[("ring", (band, V_MID))] for band in BANDS])
    for code in out_of_order:
        print(f"  band {code} is not slower than band {code - 1}", flush=True)
    band_points = sorted([(v, results[("ring", (KV_BAND, v))]) for v in KV_VCTRL] + [(V_MID, table[KV_BAND])])
    tune = tuning_fit([v for v, _ in band_points], [f for _, f in band_points])

    # fit the pump, ladder and trim
    pfd = pump.measure_pfd(results[("pump", "pfd")], cycles)
    gain = pump_gain(pump.PHASES_PS, pump.phase_charges(pfd["charges"]), pfd["capacitance"])
    ladder = ladder_fit(LADDER_CODES, ladder_taps(results[("pump", "ladder")]))
    trim = pump.measure_trim(results[("pump", "trim")], list(TRIM_CODES), trim_schedule, pfd["capacitance"])
    trim_ps = trim_step(trim["lsb"], gain["charge_per_ps"])

    return dict(bands=table, kv=tune["kv"], span_low=tune["span_low"], span_high=tune["span_high"],
                tune_residual=tune["residual"],
                band_points=band_points, volts_per_ps=gain["volts_per_ps"], capacitance=pfd["capacitance"],
                ladder_zero=ladder["zero"], ladder_step=ladder["step"], trim_lsb=trim["lsb"], trim_ps=trim_ps,
                seconds=time.time() - begun)


# Parameter file

def params_text(fit, corner, command):
    """params_<corner>.svh in the form the model includes, one value a line."""
    kv_ghz = fit["kv"] / 1e9
    reach = (-32 * fit["trim_ps"], 31 * fit["trim_ps"])
    points = ", ".join(f"{f / 1e9:.4f} GHz at {v:.1f} V" for v, f in fit["band_points"])
    lines = [
        f"// Core model parameters, {corner['name']} corner",
        "//",
        f"// Generated by {command} from block runs on the schematic at {corner['name']}",
        f"// ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C). Do not edit; run it again.",
        "",
        f'localparam string CORNER          = "{corner["name"]}";',
        f"localparam real   NOMINAL_TEMP_C  = {float(corner['temp']):.1f};",
        f"localparam real   REF_PERIOD_PS   = {REF_PERIOD * 1e12:.1f};",
        "",
        f"// Ring bands at vctrl = V_MID. Band {KV_BAND}: {points}.",
        "// K_v and the spans below and above V_MID come from the tanh fit to those points, and K_v scales",
        "// with the centre.",
        f"localparam real   V_MID           = {V_MID};",
        f"localparam real   TUNING_SPAN_LOW  = {fit['span_low']:.4f};",
        f"localparam real   TUNING_SPAN_HIGH = {fit['span_high']:.4f};",
        f"localparam real   VCTRL_MIN       = {VCTRL_MIN};",
        f"localparam real   VCTRL_MAX       = {VCTRL_MAX};",
        "",
        "function automatic real band_centre_hz(input int code);",
        "    case (code)",
    ]
    for band, freq in enumerate(fit["bands"]):
        label = "default:" if band == len(BANDS) - 1 else f"{band}:"
        lines.append(f"        {label:<8} return {freq / 1e9:.4f}e9;")
    lines += [
        "    endcase",
        "endfunction",
        "",
        "function automatic real band_kv_hz_per_v(input int code);",
        f"    return {kv_ghz:.4f}e9 * band_centre_hz(code) / band_centre_hz({KV_BAND});",
        "endfunction",
        "",
        "// Ring drift with temperature: rppd tc1 from the kit's model, not fitted here",
        f"localparam real   RING_TC_PER_K   = {RING_TC_PER_K:g};",
        "",
        "// Preset ladder: taps at codes " + ", ".join(str(c) for c in LADDER_CODES) + " with the loop held.",
        "// The hold time constant and the comparator offset are not fitted here.",
        f"localparam real   LADDER_ZERO_V   = {fit['ladder_zero']:.4f};",
        f"localparam real   LADDER_STEP_V   = {fit['ladder_step']:.6f};",
        f"localparam real   LADDER_TAU_PS   = {LADDER_TAU_PS:.1f};",
        f"localparam real   COMPARATOR_OFFSET_V = {COMPARATOR_OFFSET_V:.1f};",
        "",
        f"// Pump: PFD charge a ps over the vctrl capacitance of {fit['capacitance'] * 1e12:.3f} pF.",
        "// The PFD offsets are those of make review-r12 at tt, because that bench needs the ring and runs",
        "// for hours; they are not fitted at this corner.",
        f"localparam real   PUMP_V_PER_PS   = {fit['volts_per_ps'] * 1e6:.1f}e-6;",
    ]
    for ratio, offset in PFD_OFFSETS_PS.items():
        lines.append(f"localparam real   PFD_OFFSET_{ratio}_PS = {offset:.1f};")
    lines += [
        "",
        f"// Trim DAC: {fit['trim_lsb'] * 1e9:.2f} nA a code, lock point move a code, "
        f"{min(reach):+.1f} to {max(reach):+.1f} ps over codes -32 to +31",
        f"localparam real   TRIM_STEP_PS    = {fit['trim_ps']:.3f};",
        "",
        "// Sampler and mux: the sampler bench's tt values, not fitted here",
        f"localparam real   SAMPLER_STEP_PS  = {SAMPLER_STEP_PS};",
        f"localparam real   SAMPLER_SKEW_PS  = {SAMPLER_SKEW_PS};",
        f"localparam real   SAMPLER_NOISE_PS = {SAMPLER_NOISE_PS};",
        f"localparam real   MUX_PATH_PS     = {MUX_PATH_PS};",
    ]
    return "\n".join(lines) + "\n"


def write_params(path, command, jobs=2):
    """Run the blocks at the current corner and write the parameter file; returns the fit."""
    corner = spice.corner()
    folder = spice.workdir("blocks")
    try:
        fit = simulate(folder, jobs)
    except (spice.SimulationError, ValueError) as error:
        raise BlockError(str(error)) from None
    path = pathlib.Path(path)
    path.write_text(params_text(fit, corner, command))
    print(f"wrote {path} ({fit['seconds']:.0f} s of runs)", flush=True)
    return fit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", help="parameter file (default model/params_<corner>.svh)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    name = spice.corner_name()
    output = pathlib.Path(args.output) if args.output else spice.ROOT / "model" / f"params_{name}.svh"
    try:
        fit = write_params(output, f"make blocks CORNER={name}", args.jobs)
    except BlockError as error:
        print(f"blocks error: {error}", file=sys.stderr)
        return 1

    print(f"band_0_ghz = {fit['bands'][0] / 1e9:.4f}")
    print(f"band_15_ghz = {fit['bands'][-1] / 1e9:.4f}")
    print(f"kv_ghz_per_v = {fit['kv'] / 1e9:.4f}")
    print(f"tuning_span_low = {fit['span_low']:.4f}")
    print(f"tuning_span_high = {fit['span_high']:.4f}")
    print(f"pump_uv_per_ps = {fit['volts_per_ps'] * 1e6:.1f}")
    print(f"ladder_zero_v = {fit['ladder_zero']:.4f}")
    print(f"ladder_step_mv = {fit['ladder_step'] * 1e3:.3f}")
    print(f"trim_step_ps = {fit['trim_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
