"""out_buf testbench"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import _same_length, _series, _times  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 3.0e9
STOP = 4.0e-9
SETTLE = 2.0e-9
TMAX = 2e-12
# 10 um x 9.89 um MIM, about 150 fF with its perimeter
LOAD_W, LOAD_L = 10e-6, 9.89e-6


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


def _waveform(t, v, start):
    t = _times("time", t, least=2)
    v = _series("waveform", v, least=2)
    _same_length(time=t, waveform=v)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} s lies outside the waveform")
    return t, v


def cycle_swings(t, v, period, start):
    """Peak-to-peak of v in each whole period after start."""
    t, v = _waveform(t, v, start)
    swings = []
    edge = start
    while edge + period <= t[-1] + 1e-15:
        window = (t >= edge) & (t <= edge + period)
        if window.sum() <= 2:
            raise ValueError(f"the period from {edge:g} s holds {window.sum()} samples")
        swings.append(v[window].max() - v[window].min())
        edge += period
    if not swings:
        raise ValueError("no whole period after start")
    return np.array(swings)


def delays(t_in, t_out, limit):
    """Delay from each input crossing to the next output crossing within limit."""
    t_in = _times("input crossings", t_in)
    t_out = _times("output crossings", t_out, least=0)
    result = []
    for edge in t_in:
        later = t_out[(t_out > edge) & (t_out < edge + limit)]
        if not later.size:
            raise ValueError(f"no output crossing within {limit:g} s after the input crossing at {edge:g} s")
        result.append(later[0] - edge)
    return np.array(result)


def mean_over_cycles(t, v, period, start):
    """Average of v over the whole periods after start."""
    t, v = _waveform(t, v, start)
    cycles = int((t[-1] - start) / period)
    if cycles < 1:
        raise ValueError("no whole period after start")
    stop = start + cycles * period
    window = (t >= start) & (t <= stop)
    return np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0])


def bias_lines():
    """vbn from bias_beta once it is drawn, else from a diode-connected unit tail."""
    if (spice.ROOT / "cells/bias_beta.sch").exists():
        return "xbias vbn vcc 0 bias_beta\n", ["bias_beta"]
    return ("ibias vcc vbn 100u\n"
            "xdiode vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=13.36u pd=10.76u\n"), []


def deck():
    bias, blocks = bias_lines()
    period = 1 / FREQUENCY
    half = period / 2
    edge = 40e-12
    return f"""out_buf at 3 GHz into 150 fF a side
{spice.header()}
{spice.cells(["out_buf"] + blocks)}
vcc vcc 0 {{vdd}}
vbuf vcc_buf vcc 0
{bias}
* drive a ring-like CML stage
vinp gp 0 pulse(2.2 2.5 0 {edge} {edge} {half - edge} {period})
vinn gn 0 pulse(2.5 2.2 0 {edge} {edge} {half - edge} {period})
xq1 in_n gp dtail 0 npn13G2 Nx=1
xq2 in_p gn dtail 0 npn13G2 Nx=1
xr1 vcc in_p 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xr2 vcc in_n 0 rppd w=1e-6 l=1.66e-6 m=1 b=0
xtail dtail vbn 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=1 as=11.9p ad=11.4p ps=72.48u pd=64.56u
* ring node capacitance
xcp in_p 0 cap_cmim w=6e-6 l=6e-6 m=1
xcn in_n 0 cap_cmim w=6e-6 l=6e-6 m=1

xbuf in_p in_n out_p out_n vbn vcc_buf 0 out_buf

* serializer clock input
xlp out_p 0 cap_cmim w={LOAD_W} l={LOAD_L} m=1
xln out_n 0 cap_cmim w={LOAD_W} l={LOAD_L} m=1

.options method=trap
.tran 0.5p {STOP} 0 {TMAX}
.control
run
wrdata out_buf.dat v(in_p) v(in_n) v(out_p) v(out_n) v(vcc) v(xbuf.ef_p) v(xbuf.ef_n) v(xbuf.tail) i(vbuf)
.endc
.end
"""


def measure(data):
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 18 or data.shape[0] < 2:
        raise ValueError(f"wrdata of shape {data.shape}, need 18 columns")
    if not np.all(np.isfinite(data)):
        raise ValueError("wrdata holds NaN or infinite values")
    period = 1 / FREQUENCY
    t = data[:, 0]
    in_p, in_n, out_p, out_n = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    vcc, ef_p, ef_n, tail = data[:, 9], data[:, 11], data[:, 13], data[:, 15]
    supply = -data[:, 17]
    keep = t >= SETTLE

    rises = crossings(t[keep], (in_p - in_n)[keep])
    if not rises.size:
        raise ValueError("no input edge after settling")
    start = rises[0]
    swings = np.concatenate([cycle_swings(t, out_p, period, start), cycle_swings(t, out_n, period, start)])

    vce = np.concatenate([(vcc - ef_p)[keep], (vcc - ef_n)[keep], (out_n - tail)[keep], (out_p - tail)[keep]])

    t_in = crossings(t[keep], (in_p - in_n)[keep], direction=0)
    t_out = crossings(t[keep], (out_p - out_n)[keep], direction=0)
    delay = delays(t_in, t_out, period / 2)

    return {
        "out_swing_min_mv": swings.min() * 1e3,
        "out_vce_min_v": vce.min(),
        "out_delay_ps": delay.mean() * 1e12,
        "out_current_ma": mean_over_cycles(t, supply, period, start) * 1e3,
    }


def main():
    folder = spice.workdir("out_buf")
    print(f"out_buf: transient at {spice.corner_name()}, {FREQUENCY / 1e9:g} GHz", flush=True)
    begin = time.time()
    spice.run(deck(), folder, "out_buf")
    print(f"out_buf: transient took {time.time() - begin:.1f} s", flush=True)
    figures = measure(spice.read_wrdata(folder / "out_buf.dat"))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
