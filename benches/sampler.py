"""sampler testbench"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import _same_length, _series, _times, sample  # noqa: E402
import spice  # noqa: E402

DATA_PERIOD = 1 / 3.0e9
# The reference runs at about 500 MHz so that one transient holds a whole sweep. Its period is six
# data periods plus the sweep step, so every reference edge meets the data 2 ps earlier in its cycle.
REF_CYCLES = 6
FINE_STEP = 2e-12
COARSE_STEP = 16e-12
FINE_SPAN = 40e-12
WARMUP = 6
HOLD = 4
TMAX = 2e-12
# The trim steps are read from clock edge times, so that run takes finer steps
TRIM_TMAX = 1e-12
TRIM_CODES = [0, 1, 31, 32, 62, 63]
REF_START = 1e-9


def crossings(t, v, level=0.0, direction=1):
    """Times where v crosses level, by linear interpolation; direction 1 rising, -1 falling, 0 both."""
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2) - level
    _same_length(time=t, waveform=v)
    before, after = v[:-1], v[1:]
    if direction > 0:
        hit = (before < 0) & (after >= 0)
    elif direction < 0:
        hit = (before > 0) & (after <= 0)
    else:
        hit = ((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0))
    index = np.nonzero(hit)[0]
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def next_delays(t_from, t_to, limit):
    """Delay from each edge of t_from to the first edge of t_to after it, within limit (nan if none)."""
    t_from = _times("start edges", t_from)
    t_to = _times("end edges", t_to, least=0)
    result = []
    for edge in t_from:
        later = t_to[(t_to > edge) & (t_to < edge + limit)]
        result.append(later[0] - edge if later.size else np.nan)
    return np.array(result)


def offsets(t_ref, t_data, period, low):
    """Data edge time less each reference edge time, taken from the data edge that puts it in [low, low + period)."""
    t_ref = _times("reference edges", t_ref)
    t_data = _times("data edges", t_data)
    result = []
    for edge in t_ref:
        nearest = t_data[np.argmin(np.abs(t_data - edge))]
        result.append(low + np.mod(nearest - edge - low, period))
    return np.array(result)


def levels_at(t, v, times, threshold):
    """Logic level of v at each time: 1 above threshold, 0 below."""
    return (sample(t, v, times) > threshold).astype(int)


class NoFlip(ValueError):
    """A sweep whose decisions never change from 1 to 0."""


def flip_point(offset, decision):
    """Offset where decisions change from 0 (later data edges) to 1 (earlier data edges).

    Takes the pair of neighbouring offsets with the decision 0 at the larger offset and 1 at the smaller, and
    returns their midpoint; raises NoFlip if there is none.
    """
    checked = _series("offsets", offset, least=2)
    decided = np.asarray(decision)
    _same_length(offsets=checked, decisions=decided)
    if not np.all(np.isin(decided, (0, 1))):
        raise ValueError("a decision is not 0 or 1")
    order = np.argsort(offset)
    offset = np.asarray(offset, dtype=float)[order]
    decision = np.asarray(decision)[order]
    for index in range(len(offset) - 1):
        if decision[index] == 1 and decision[index + 1] == 0:
            return (offset[index] + offset[index + 1]) / 2
    raise NoFlip("decisions never change from 1 to 0 towards later data edges")


def bias_lines():
    """vbn from bias_beta once it is drawn, else from a diode-connected unit tail."""
    if (spice.ROOT / "cells/bias_beta.sch").exists():
        return "xbias vbn vcc 0 bias_beta\n", ["bias_beta"]
    return ("ibias vcc vbn 100u\n"
            "xdiode vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=13.36u pd=10.76u\n"), []


def code_sources(codes, period, start):
    """Trim bits as PWL sources, one code a reference period, changing a quarter period before each edge."""
    lines = []
    for bit in range(6):
        level = ["{vddl}" if code >> bit & 1 else "0" for code in codes]
        points = [f"0 {level[0]}"]
        for index in range(1, len(codes)):
            change = start + (index - 0.25) * period
            points += [f"{change:.6g} {level[index - 1]}", f"{change + 50e-12:.6g} {level[index]}"]
        lines.append(f"vtrim{bit} strim{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(name, codes, ref_period, cycles, data_delay, tmax):
    """Sampler between two ring-like CML sources; the reference's first edge comes at 1 ns."""
    bias, blocks = bias_lines()
    half = DATA_PERIOD / 2
    start = REF_START
    stop = start + cycles * ref_period
    edge = 40e-12
    ref_edge = 100e-12
    return f"""sampler {name}
{spice.header()}
.include {spice.STDCELL}
{spice.cells(["sampler"] + blocks)}
vcc vcc 0 {{vdd}}
vddl vddl 0 {{vddl}}
vsh vcc_s vcc 0
vsl vddl_s vddl 0
{bias}
* mux output, a ring-like CML stage at 3 GHz
vdp gdp 0 pulse(2.2 2.5 {data_delay:.6g} {edge} {edge} {half - edge:.6g} {DATA_PERIOD:.6g})
vdn gdn 0 pulse(2.5 2.2 {data_delay:.6g} {edge} {edge} {half - edge:.6g} {DATA_PERIOD:.6g})
xqd1 mux_n gdp dtd 0 npn13G2 Nx=1
xqd2 mux_p gdn dtd 0 npn13G2 Nx=1
xrd1 vcc mux_p 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xrd2 vcc mux_n 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xtd dtd vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xcd1 mux_p 0 cap_cmim w=6e-6 l=6e-6 m=1
xcd2 mux_n 0 cap_cmim w=6e-6 l=6e-6 m=1

* reference, a CML stage like ref_buf's output
vrp grp 0 pulse(2.1 2.6 {start - ref_edge / 2:.6g} {ref_edge} {ref_edge} {ref_period / 2 - ref_edge:.6g} {ref_period:.6g})
vrn grn 0 pulse(2.6 2.1 {start - ref_edge / 2:.6g} {ref_edge} {ref_edge} {ref_period / 2 - ref_edge:.6g} {ref_period:.6g})
xqr1 ref_n grp dtr 0 npn13G2 Nx=1
xqr2 ref_p grn dtr 0 npn13G2 Nx=1
xrr1 vcc ref_p 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xrr2 vcc ref_n 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xtr dtr vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u

{code_sources(codes, ref_period, start)}

xdut mux_p mux_n ref_p ref_n strim5 strim4 strim3 strim2 strim1 strim0 early vbn vcc_s vddl_s 0 sampler

* controller input
xload early_in early vddl 0 sg13g2_buf_1

.options method=trap
.tran 0.5p {stop:.6g} 0 {tmax:.3g}
.control
run
wrdata {name}.dat v(mux_p)-v(mux_n) v(ref_p)-v(ref_n) v(xdut.clk) v(early) i(vsh) i(vsl)
.endc
.end
"""


def simulate(name, codes, ref_period, cycles, data_delay=0.0, tmax=TMAX):
    folder = spice.workdir("sampler")
    print(f"sampler: {name} transient, {cycles} reference cycles", flush=True)
    begin = time.time()
    spice.run(deck(name, codes, ref_period, cycles, data_delay, tmax), folder, name)
    elapsed = time.time() - begin
    print(f"sampler: {name} took {elapsed:.1f} s", flush=True)
    data = spice.read_wrdata(folder / f"{name}.dat")
    return dict(t=data[:, 0], data=data[:, 1], ref=data[:, 3], clk=data[:, 5], early=data[:, 7],
                i_vcc=-data[:, 9], i_vddl=-data[:, 11], elapsed=elapsed)


def sweep(name, code, step, count, low, data_delay):
    """Offsets and decisions of one reference edge after another at one trim code."""
    ref_period = REF_CYCLES * DATA_PERIOD + step
    wave = simulate(name, [code], ref_period, count + WARMUP, data_delay)
    vddl = spice.corner()["vddl"]
    t_ref = crossings(wave["t"], wave["ref"])[WARMUP:]
    t_data = crossings(wave["t"], wave["data"])
    offset = offsets(t_ref, t_data, DATA_PERIOD, low)
    decision = levels_at(wave["t"], wave["early"], t_ref + 0.75 * ref_period, vddl / 2)
    return offset, decision, wave


def source_offset(data_delay, step, edge):
    """Data source edge less reference source edge for reference edge number edge, within one data period."""
    return np.mod(data_delay - REF_START - edge * step, DATA_PERIOD)


def fine_sweep(name, code, centre, skew, low):
    """2 ps sweep over FINE_SPAN centred on centre; returns the threshold and the waves."""
    first = centre + FINE_SPAN / 2
    data_delay = np.mod(first - skew + REF_START + WARMUP * FINE_STEP, DATA_PERIOD)
    count = int(round(FINE_SPAN / FINE_STEP)) + 1
    offset, decision, wave = sweep(name, code, FINE_STEP, count, low, data_delay)
    return flip_point(offset, decision), wave


def supply_power(wave, vdd, vddl):
    """Mean power from both supplies over the whole run after the first reference edge."""
    time_s = _times("time", wave["t"], least=2)
    for name in ("i_vcc", "i_vddl"):
        _same_length(time=time_s, current=_series(name, wave[name], least=2))
    keep = wave["t"] >= REF_START
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than two samples after the first reference edge")
    t = wave["t"][keep]
    power = vdd * wave["i_vcc"][keep] + vddl * wave["i_vddl"][keep]
    return np.trapezoid(power, t) / (t[-1] - t[0])


def main():
    corner = spice.corner()
    vddl = corner["vddl"]
    ref_period = REF_CYCLES * DATA_PERIOD
    timings = []

    # Step the trim code and time the latch clock
    # Each code is held for HOLD edges and timed on the last, because a switched-off trim capacitor
    # floats and its plate takes a few edges to settle after the switch opens.
    codes = [code for code in TRIM_CODES for _ in range(HOLD)]
    trim = simulate("trim", codes, ref_period, len(codes), tmax=TRIM_TMAX)
    timings.append(trim["elapsed"])
    t_ref = crossings(trim["t"], trim["ref"])
    t_clk = crossings(trim["t"], trim["clk"], vddl / 2)
    clock = dict(zip(TRIM_CODES, next_delays(t_ref, t_clk, ref_period / 2)[HOLD - 1::HOLD]))
    if np.isnan(list(clock.values())).any():
        raise spice.SimulationError("the latch clock missed a reference edge")
    low = clock[0] - DATA_PERIOD / 2

    # Find the threshold within one data period at code 0
    count = int(np.ceil(DATA_PERIOD / COARSE_STEP)) + 1
    offset, decision, coarse_wave = sweep("coarse", 0, COARSE_STEP, count, low, 0.0)
    timings.append(coarse_wave["elapsed"])
    try:
        coarse = flip_point(offset, decision)
    except NoFlip as error:
        raise spice.SimulationError("the coarse sweep found no threshold") from error
    skew = offset[0] - source_offset(0.0, COARSE_STEP, WARMUP)
    print(f"sampler: coarse threshold {coarse * 1e12:.1f} ps", flush=True)

    # Sweep in 2 ps steps at both ends of the trim
    threshold = {}
    for code, centre in [(0, coarse), (63, coarse + clock[63] - clock[0])]:
        try:
            threshold[code], wave = fine_sweep(f"fine{code}", code, centre, skew, low)
        except NoFlip as error:
            raise spice.SimulationError(f"the fine sweep at code {code} found no threshold") from error
        timings.append(wave["elapsed"])

    figures = {
        "threshold_ps": threshold[0] * 1e12,
        "threshold_63_ps": threshold[63] * 1e12,
        "clock_delay_ps": clock[0] * 1e12,
        "trim_lsb_0_ps": (clock[1] - clock[0]) * 1e12,
        "trim_lsb_31_ps": (clock[32] - clock[31]) * 1e12,
        "trim_lsb_63_ps": (clock[63] - clock[62]) * 1e12,
        "trim_range_ps": (clock[63] - clock[0]) * 1e12,
        "vcc_power_mw": supply_power(trim, corner["vdd"], 0.0) * 1e3,
        "vddl_power_mw": supply_power(trim, 0.0, vddl) * 1e3,
        "power_mw": supply_power(trim, corner["vdd"], vddl) * 1e3,
    }
    print(f"sampler: longest transient {max(timings):.1f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
