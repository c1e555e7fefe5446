"""bias_beta start-up testbench"""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

RAMP = 0.5e-9
STEP_AT = 40e-9
STOP = 70e-9
TMAX = 20e-12
UNIT_UA = 117.6
# 900 um^2 of sg13_hv gate at l=1u, as the chip's CML tails
LOAD_UNITS = 45
TARGET_MV = 350.0


# measurement

def settle_time(t, v, final, tolerance, start=0.0):
    """Last time after start at which v lies outside final +- tolerance."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = t >= start
    outside = np.nonzero(np.abs(v[window] - final) > tolerance)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    times = t[window]
    return float(times[min(last + 1, times.size - 1)])


def overshoot_pct(t, v, final, start=0.0, stop=None):
    """Peak excursion of v beyond final, in percent of final."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = (t >= start) & (t <= (stop if stop is not None else t[-1]))
    return float(max(0.0, (v[window].max() - final) / abs(final) * 100))


def step_response(t, v, before, after, start, stop):
    """Size, overshoot (percent) and 2 % settling time of a step between two quiet instants."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    initial = float(np.interp(before, t, v))
    final = float(np.interp(after, t, v))
    size = final - initial
    window = (t >= start) & (t <= stop)
    peak = (v[window] - initial) / size
    over = float(max(0.0, peak.max() - 1) * 100)
    settle = settle_time(t[window], v[window], final, 0.02 * abs(size), start) - start
    return size, over, settle


# deck

# bias, the chip's tails on vbn and one measured unit tail
LOADS = f"""Xbias vbn vcc vss bias_beta
Vload dl 0 1.0
Xload dl vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m={LOAD_UNITS} as=3.4p ad=1.9p ps=21.36u pd=10.76u
Vunit du 0 1.0
Xunit du vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u"""


def deck(c):
    vdd = c["vdd"]
    step = 0.05 * UNIT_UA * 1e-6
    return f"""bias_beta start-up
{spice.header()}
{spice.cells(["bias_beta"])}
* supply
Vcc vcc 0 pwl(0 0 {RAMP} {vdd})
Vss vss 0 0
{LOADS}

* 5 % load step on the replica
Istep xbias.vr 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + 0.1e-9} {step})

.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6
.control
tran {TMAX} {STOP} uic
let iunit = -i(vunit)
let ir = v(vcc) - v(xbias.vr)
wrdata bias.dat v(vbn) iunit ir v(xbias.ao) v(xbias.su) v(xbias.pg) v(xbias.md) v(xbias.ca) v(xbias.ng)
quit
.endc
.end
"""


def op_deck(c):
    """The same bias and loads on a DC supply, for the settled values and the operating point."""
    return f"""bias_beta operating point
{spice.header()}
{spice.cells(["bias_beta"])}
Vcc vcc 0 {c["vdd"]}
Vss vss 0 0
{LOADS}
.control
op
print i(vunit) v(vcc)-v(xbias.vr)
.endc
.end
"""


def operating_point(text):
    """Unit tail current in A and I*R in V from the op deck's printout."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("i(vunit)", "v(vcc)-v(xbias.vr)"):
            values[words[0]] = float(words[2])
    if len(values) != 2:
        raise ValueError("the op printout lacks the unit current or I*R")
    unit, ir = -values["i(vunit)"], values["v(vcc)-v(xbias.vr)"]
    if not (np.isfinite(unit) and np.isfinite(ir)) or unit <= 0 or ir <= 0:
        raise ValueError(f"unit current {unit!r} and I*R {ir!r} must be positive")
    return unit, ir


def figures(data):
    """Start-up and load-step figures from the wrdata columns."""
    t, vbn, iunit, ir = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    settled = STEP_AT - 1e-9
    vbn_final = float(np.interp(settled, t, vbn))
    unit_final = float(np.interp(settled, t, iunit))

    # Judge start-up before the load step moves vbn
    before = t < STEP_AT
    size, step_over, step_settle = step_response(
        t * 1e9, ir, STEP_AT * 1e9 - 0.5, STOP * 1e9 - 0.5, STEP_AT * 1e9, STOP * 1e9)
    return {
        "start_ns": (settle_time(t[before], vbn[before], vbn_final, 0.01 * vbn_final, RAMP) - RAMP) * 1e9,
        "vbn_error_20ns_pct": (float(np.interp(20e-9, t, vbn)) / vbn_final - 1) * 100,
        "overshoot_pct": overshoot_pct(t, iunit, unit_final, RAMP, STEP_AT),
        "vbn_v": vbn_final,
        "tail_unit_ua": unit_final * 1e6,
        "ir_mv": float(np.interp(settled, t, ir)) * 1e3,
        "ir_end_mv": float(np.interp(STOP - 0.5e-9, t, ir)) * 1e3,
        "step_ir_mv": size * 1e3,
        "step_overshoot_pct": step_over,
        "step_settle_ns": step_settle,
    }


def main():
    c = spice.corner()
    folder = spice.workdir("bias")
    print(f"corner {c['name']}: running start-up transient")
    began = time.time()
    spice.run(deck(c), folder, "bias")
    elapsed = time.time() - began
    for name, value in figures(spice.read_wrdata(folder / "bias.dat")).items():
        print(f"{name} = {value:.3f}")
    print(f"sim_s = {elapsed:.1f}")

    # Settled values, from the operating point that every bench starts from
    print(f"corner {c['name']}: running the operating point")
    try:
        unit, ir = operating_point(spice.run(op_deck(c), folder, "bias_op"))
    except spice.SimulationError as error:
        print(f"no operating point: {error}")
        print("op_found = 0")
        return 1
    print("op_found = 1")
    print(f"op_tail_unit_ua = {unit * 1e6:.3f}")
    print(f"op_ir_mv = {ir * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
