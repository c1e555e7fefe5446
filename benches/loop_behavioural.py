"""Behavioural loop at N = 30"""

import argparse
import pathlib
import re
import time

import numpy as np

import measure
import spice

N = 30
F_REF = 100e6
VCC = 2.5
VDDL = 1.2

# ring, pump
F0 = 3.0e9
KV = 0.5e9
V0 = 1.2
ICP = 300e-6
CLOAD = 2e-12
TRIM_LSB = 18e-9

# reference source
EDGE = 100e-12
R_SOURCE = 500
C_LOAD = 20e-15

# reference buffer stage, as its subcircuit default
T_REF_BUF = 55.5e-12


def reference_pwl(first, cycles, step_edge, step):
    """Reference edges, every one from step_edge on moved by step."""
    points = [(0.0, 0.0)]
    for k in range(cycles + 1):
        rise = first + k / F_REF + (step if k >= step_edge else 0.0)
        fall = rise + 0.5 / F_REF
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDDL), (fall - EDGE / 2, VDDL), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(args, raw):
    # preset the ring slow by the wanted error per cycle
    f_start = N / (1 / F_REF + args.drift)
    v_start = V0 + (f_start - F0) / KV
    t_ring = 1 / f_start

    # The divider's first window centres on the second rising edge at the
    # mux's ring input, 1.5 ring periods from the start. The reference reaches
    # the mux one buffer stage after its source edge, so the source leads.
    first = 1.5 * t_ring - args.phase - T_REF_BUF - R_SOURCE * C_LOAD
    stop = first + args.cycles / F_REF + 1e-9

    include = spice.include_spice(*(f"behavioural/{name}.spice" for name in ("ring", "divider", "pfd", "pump", "ref_buf")))
    return f"""NIPSY behavioural loop, N = {N}
{include}
Vcc vcc 0 {VCC}
Vddl vddl 0 {VDDL}

* reference behind its source resistance
Vref ref_src 0 PWL({reference_pwl(first, args.cycles, args.step_edge, args.step)})
Rref ref_src ref_in {R_SOURCE}
Cref ref_in 0 {C_LOAD}

Xbuf ref_in gate_p gate_n ref_p ref_n ref_cmos ring_cmos vcc vddl 0 ref_buf_beh
Xring vctrl ref_p ref_n sel_p sel_n n1p n1n n2p n2n n3p n3n vcc 0 ring_beh f0={F0} kv={KV} v0={V0}
Xdiv n3n n3p sel_p sel_n gate_p gate_n pulse vcc vddl 0 divider_beh
Xpfd ref_cmos ring_cmos pulse up dn ref_first vddl 0 pfd_beh
Xpump up dn vctrl vddl 0 pump_beh icp={ICP} cload={CLOAD} itrim={args.trim * TRIM_LSB} vstart={v_start:.6f}

.options method=trap reltol=1e-6
.save v(ref_p) v(ref_n) v(sel_p) v(sel_n) v(n3p) v(n3n) v(ref_cmos) v(ring_cmos) v(vctrl) v(up) v(dn)
.tran 0.1p {stop:.6e} 0 5p uic
.control
run
rusage all
let refd = v(ref_p) - v(ref_n)
let seld = v(sel_p) - v(sel_n)
let clk = v(n3p) - v(n3n)
set filetype=binary
write {raw} refd seld clk v(ref_cmos) v(ring_cmos) v(vctrl) v(up) v(dn)
.endc
.end
"""


def read_raw(path):
    """Vectors of a binary ngspice rawfile of real data, by name."""
    data = pathlib.Path(path).read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:marker].decode()
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)[:count]
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker).reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drift", type=float, default=50e-12, help="preset error per reference cycle, s")
    parser.add_argument("--phase", type=float, default=50e-12, help="initial phase error, ring late, s")
    parser.add_argument("--step", type=float, default=20e-12, help="reference phase step, later, s")
    parser.add_argument("--step-edge", type=int, default=30, help="first reference edge after the step")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--trim", type=int, default=0, help="trim code, 18 nA a step")
    args = parser.parse_args()

    # run ngspice
    folder = spice.workdir("loop_behavioural")
    name = "loop" if args.trim == 0 else f"loop_trim{args.trim}"
    print(f"running {name} in {folder}", flush=True)
    started = time.monotonic()
    log = spice.run(deck(args, f"{name}.raw"), folder, name)
    wall = time.monotonic() - started
    waves = read_raw(folder / f"{name}.raw")
    rejected = re.search(r"Rejected timepoints\s*=\s*(\d+)", log)
    print(f"ngspice: {len(waves['time'])} time points, {rejected.group(1) if rejected else '?'} rejected, {wall:.1f} s")

    # find edges
    t = waves["time"]
    ref = measure.edges(t, waves["refd"])
    clk = measure.edges(t, waves["clk"])
    ref_cmos = measure.edges(t, waves["v(ref_cmos)"], VDDL / 2)
    ring_cmos = measure.edges(t, waves["v(ring_cmos)"], VDDL / 2)
    if len(ref) != args.cycles + 1 or len(ref_cmos) != len(ref):
        raise SystemExit(f"expected {args.cycles + 1} reference edges, found {len(ref)} at the mux and {len(ref_cmos)} at the PFD")

    # judge each reference edge
    errors = measure.pfd_errors(ref_cmos, ring_cmos)
    in_window = measure.sample(t, waves["seld"], ref) > 0
    counts = measure.edge_counts(ref, clk)
    cycles = measure.counted_cycles(len(ref), args.step_edge)
    pulses = measure.pump_pulses(t, waves["v(up)"], waves["v(dn)"], VDDL / 2, ref_cmos)
    held = measure.held(ref, in_window, clk, errors, pulses["up"], pulses["dn"], N, cycles)

    # print the sequence
    print("cycle  pfd_error_ps  window  edges  vctrl_v")
    vctrl = measure.sample(t, waves["v(vctrl)"], ref)
    marks = {k: "counted held" if ok else "counted" for k, ok in zip(cycles, held)}
    for k in range(len(ref)):
        print(f"{k:5d}  {errors[k] * 1e12:12.2f}  {int(in_window[k]):6d}  {counts[k]:5d}  {vctrl[k]:.5f}  {marks.get(k, '')}")
    np.savetxt(folder / f"{name}_pfd_error.csv", np.column_stack([np.arange(len(ref)), errors * 1e12]),
               fmt=["%d", "%.4f"], delimiter=",", header="cycle,pfd_error_ps", comments="")

    # fit the loop gain to the settling before the step
    standing = np.nanmean(errors[cycles])
    gain = measure.loop_gain(errors[:args.step_edge], np.mean(errors[cycles][held]))

    # print figures
    period_error = np.mean(measure.period_errors(ref, clk, N, cycles))
    first_clk = np.searchsorted(clk, ref[cycles[0] - 1])
    last_clk = np.searchsorted(clk, ref[cycles[-1]])
    spur = measure.ref_spur_dbc(clk[first_clk:last_clk], N)
    print(f"held_cycles = {int(held.sum())}")
    print(f"period_error_ps = {abs(period_error) * 1e12:.3f}")
    print(f"period_error_signed_ps = {period_error * 1e12:.3f}")
    print(f"ref_spur_dbc = {spur:.1f}")
    print(f"pfd_error_mean_ps = {standing * 1e12:.3f}")
    print(f"pfd_error_worst_ps = {measure.worst(errors[cycles] - standing) * 1e12:.3f}")
    print(f"loop_gain = {gain:.3f}")
    print(f"bandwidth_mhz = {measure.bandwidth_mhz(gain):.3f}")
    print(f"step_second_error_ps = {errors[args.step_edge + 1] * 1e12:.3f}")


if __name__ == "__main__":
    main()
