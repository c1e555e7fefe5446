"""sel_gen schematic"""

import xsch

P = dict(
    r_latch=3000, r_gate=1500, r_vref=1500, r_vref_w=1280,
    ef_clk_units=2, ef_sel_units=1, ef_ref_units=0.5, n_delay=3, l4_units=2,
)

RSH = 258.5


def rlen(r, w=1e-6):
    return (r - 70e-6 / w) * (w + 6e-9) / RSH


s = xsch.GroupSheet("sel_gen: window and PFD gate from the counter pulse")

# Add ports in subcircuit order
for name, kind in [("pulse", "in"), ("div_p", "in"), ("div_n", "in"), ("clk_p", "in"), ("clk_n", "in"),
                   ("ref_p", "in"), ("ref_n", "in"), ("delay1", "in"), ("delay0", "in"), ("suppress", "in"),
                   ("sel_p", "out"), ("sel_n", "out"), ("gate_p", "out"), ("gate_n", "out"), ("in_window", "out"),
                   ("vbn", "in"), ("vcc", "inout"), ("vddl", "inout"), ("vss", "inout")]:
    s.port(name, kind)

count = {"Q": 0, "M": 0, "R": 0}


def nm(prefix):
    count[prefix] += 1
    return f"{prefix}{count[prefix]}"


def units_text(units):
    return {0.5: "half unit", 1: "1 unit"}.get(units, f"{units:g} units")


def tail(node, units=1, gate="vbn", note=None):
    w = 10e-6 * units
    ng = int(2 * units) if units >= 1 else 1
    s.mos(nm("M"), "sg13_hv_nmos", node, gate, "vss", w, 1e-6, ng,
          note=note or f"{units_text(units)}: {units * 100:g} uA")


def gated_tail(node, tgate, en_b, units=1, note=None):
    tail(node, units, tgate, note=note)
    s.mos(nm("M"), "sg13_lv_pmos", tgate, en_b, "vbn", 1e-6, 0.13e-6, 1, note="pass: vbn when on, static")
    s.mos(nm("M"), "sg13_lv_nmos", tgate, en_b, "vss", 0.5e-6, 0.13e-6, 1, note="pull-down: tail off, static")


def loads(a, b, r, note):
    s.res(nm("R"), "vcc", a, 1e-6, rlen(r), note=note)
    s.res(nm("R"), "vcc", b, 1e-6, rlen(r), note=note)


def latch(tag, data, ck_t, ck_h, out, units=1, r=None, dual=None, note=None):
    """data: (d_p, d_n); dual: ((d2_p, d2_n), en_b_a, en_b_b) for a second gated input."""
    r = r or P["r_latch"]
    qp, qn = out
    loads(qp, qn, r, f"{r / 1000:g}k: {units * 100:g} uA gives 300 mV")
    inputs = [(data, None)]
    if dual:
        inputs = [(data, dual[1]), (dual[0], dual[2])]
    for k, ((dp, dn), en_b) in enumerate(inputs):
        suffix = "" if k == 0 else "b"
        xt, xe = f"{tag}_t{suffix}", f"{tag}_e{suffix}"
        s.npn(nm("Q"), xt, ck_t, xe, note=f"clock pair, Nx=1 at {units * 100:g} uA" if k == 0
              else "second input: only one clock pair runs")
        s.npn(nm("Q"), f"{tag}_h", ck_h, xe)
        s.npn(nm("Q"), qn, dp, xt, note=f"data pair, Nx=1 at {units * 100:g} uA")
        s.npn(nm("Q"), qp, dn, xt)
        if en_b is None:
            tail(xe, units, note=f"{units_text(units)}: 300 mV in {r / 1000:g}k")
        else:
            gated_tail(xe, f"{tag}_g{suffix}", en_b, units, note=f"{units_text(units)}, on by the delay code")
        s.wire(xt, "1f"); s.wire(xe, "1f")
    s.npn(nm("Q"), qn, qp, f"{tag}_h", note=f"hold pair, Nx=1 at {units * 100:g} uA")
    s.npn(nm("Q"), qp, qn, f"{tag}_h")
    s.wire(f"{tag}_h", "1f")


def buffer(tag, inp, out, units=1, r=None, note=None):
    r = r or P["r_latch"]
    loads(out[0], out[1], r, f"{r / 1000:g}k: {units * 100:g} uA gives 300 mV")
    s.npn(nm("Q"), out[1], inp[0], f"{tag}_e", note=note)
    s.npn(nm("Q"), out[0], inp[1], f"{tag}_e")
    tail(f"{tag}_e", units, note=f"{units_text(units)}: about 27 ps a stage")
    s.wire(f"{tag}_e", "1f")


def follower(inp, out, units, note=None, load=None):
    s.npn(nm("Q"), "vcc", inp, out, note=note)
    tail(out, units, note=f"{units_text(units)}: {load}" if load else None)


# counter pulse to CML
s.group("counter pulse to CML")
s.cell("sg13g2_inv_1", "x1", dict(A="pulse", Y="pulse_b"), note="complement for the switch pair")
s.mos(nm("M"), "sg13_hv_nmos", "pl_n", "pulse", "pl_e", 20e-6, 0.45e-6, 4, note="w=20u: 100 uA at 0.8 V gate drive")
s.mos(nm("M"), "sg13_hv_nmos", "pl_p", "pulse_b", "pl_e", 20e-6, 0.45e-6, 4)
tail("pl_e", 1, note="1 unit: 300 mV in 3k")
loads("pl_p", "pl_n", 3000, "3k: 100 uA gives 300 mV")
s.wire("pl_e", "2f")

# retime on the divided clock
s.group("retime flop on div_p rising")
latch("rm", ("pl_p", "pl_n"), "div_n", "div_p", ("rm_p", "rm_n"))
latch("rs", ("rm_p", "rm_n"), "div_p", "div_n", ("r_p", "r_n"))
s.wire("r_p", "5f"); s.wire("r_n", "5f")

# ring clock down one Vbe
s.group("clock followers")
follower("clk_p", "ck_p", P["ef_clk_units"], note="CML2 clock for the flop chain", load="slews 13 clock bases")
follower("clk_n", "ck_n", P["ef_clk_units"], load="slews 13 clock bases")
s.wire("ck_p", "15f"); s.wire("ck_n", "15f")
s.wire("clk_p", "3f"); s.wire("clk_n", "3f")

# code decode
s.group("delay code and suppress")
s.cell("sg13g2_inv_1", "x2", dict(A="delay0", Y="d0_b"), note="smallest cell: static code")
s.cell("sg13g2_nor2_1", "x3", dict(A="delay1", B="delay0", Y="s3"), note="delay 0: H0 enters L3")
s.cell("sg13g2_nor2_1", "x4", dict(A="delay1", B="d0_b", Y="s2"), note="delay 1: H0 enters L2")
s.cell("sg13g2_inv_1", "x5", dict(A="s3", Y="s3_b"), note="complement for the gated tails")
s.cell("sg13g2_inv_1", "x6", dict(A="s2", Y="s2_b"))
s.cell("sg13g2_dfrbp_1", "x7", dict(CLK="pulse", D="suppress", RESET_B="vddl", Q="sup", Q_N="sup_b"),
       note="suppress held from the pulse edge, far from the window")

# full-rate chain
s.group("full-rate flop chain")
ckl = ("ck_n", "ck_p")   # track while clk low
ckh = ("ck_p", "ck_n")   # track while clk high
latch("l0", ("r_p", "r_n"), *ckl, ("l0_p", "l0_n"))
latch("h0", ("l0_p", "l0_n"), *ckh, ("h0_p", "h0_n"))
latch("l1", ("h0_p", "h0_n"), *ckl, ("l1_p", "l1_n"))
latch("h1", ("l1_p", "l1_n"), *ckh, ("h1_p", "h1_n"))
latch("l2", ("h0_p", "h0_n"), *ckl, ("l2_p", "l2_n"), dual=(("h1_p", "h1_n"), "s2_b", "s2"))
latch("h2", ("l2_p", "l2_n"), *ckh, ("h2_p", "h2_n"))
latch("l3", ("h0_p", "h0_n"), *ckl, ("l3_p", "l3_n"), dual=(("h2_p", "h2_n"), "s3_b", "s3"))
latch("h3", ("l3_p", "l3_n"), *ckh, ("h3_p", "h3_n"), units=P["l4_units"], r=3000 / P["l4_units"])
latch("l4", ("h3_p", "h3_n"), *ckl, ("l4_p", "l4_n"), units=P["l4_units"], r=3000 / P["l4_units"])
latch("h4", ("l4_p", "l4_n"), *ckh, ("h4_p", "h4_n"))
latch("l5", ("h4_p", "h4_n"), *ckl, ("l5_p", "l5_n"), units=P["l4_units"], r=3000 / P["l4_units"])
for n in ("l0", "h0", "l1", "h1", "l2", "h2", "l3", "h3", "l4", "h4", "l5"):
    s.wire(f"{n}_p", "3f"); s.wire(f"{n}_n", "3f")

# NOR reference
s.group("gate reference, mid swing")
s.res(nm("R"), "vcc", "vref_w", 1e-6, rlen(P["r_vref_w"]), note="window tap: evens the NOR's edges")
s.res(nm("R"), "vref_w", "vref", 1e-6, rlen(P["r_vref"] - P["r_vref_w"]), note="1.5k in all: half the 3k swing")
tail("vref", 1, note="1 unit: the latch current")
s.cmim("C1", "vref", "vss", 5e-6, 5e-6, note="holds vref against switching")
s.cmim("C2", "vref_w", "vss", 5e-6, 5e-6)
s.wire("vref", "3f"); s.wire("vref_w", "3f")

# PFD gate
s.group("PFD gate: L4 and not L5")
loads("gate_p", "gate_n", P["r_gate"], "1.5k: 200 uA gives 300 mV")
s.npn(nm("Q"), "gate_p", "l4_n", "gt_e", note="NOR inputs, Nx=1 at 200 uA")
s.npn(nm("Q"), "gate_p", "l5_p", "gt_e")
s.npn(nm("Q"), "gate_n", "vref", "gt_e", note="reference side, Nx=1")
tail("gt_e", 2, note="2 units: sharp edge into ref_buf")
s.wire("gt_e", "1f")
s.wire("gate_p", "15f"); s.wire("gate_n", "15f")

# mux window
s.group("mux window: H3 and not L4, blocked by suppress")
loads("w0_p", "w0_n", P["r_latch"], "3k: 100 uA gives 300 mV")
s.npn(nm("Q"), "w0_p", "h3_n", "wn_e", note="NOR inputs, Nx=1 at 100 uA")
s.npn(nm("Q"), "w0_p", "l4_p", "wn_e")
s.npn(nm("Q"), "w0_n", "vref_w", "wn_e", note="reference side, Nx=1")
gated_tail("wn_e", "wn_g", "sup", 1, note="1 unit, off while suppressed")
s.npn(nm("Q"), "w0_p", "vref_w", "wf_e", note="holds the window low, Nx=1")
gated_tail("wf_e", "wf_g", "sup_b", 1, note="1 unit, on while suppressed")
s.wire("wn_e", "1f"); s.wire("wf_e", "1f"); s.wire("w0_p", "3f"); s.wire("w0_n", "3f")

s.group("window delay")
prev = ("w0_p", "w0_n")
taps = [prev]
for k in range(1, P["n_delay"] + 1):
    out = (f"w{k}_p", f"w{k}_n")
    buffer(f"wb{k}", prev, out, note="delay: centres the window on the gate edge")
    s.wire(out[0], "3f"); s.wire(out[1], "3f")
    prev = out
    taps.append(out)
wl = prev

s.group("select followers")
follower(wl[0], "sel_p", P["ef_sel_units"], note="CML2 for the mux select pair", load="55 ps edges at the mux")
follower(wl[1], "sel_n", P["ef_sel_units"], load="55 ps edges at the mux")
s.wire("sel_p", "15f"); s.wire("sel_n", "15f")

# in_window
s.group("in_window: window sampled on ref_p rising")
follower("ref_p", "rk_p", P["ef_ref_units"], note="CML2 reference clock", load="two clock bases")
follower("ref_n", "rk_n", P["ef_ref_units"], load="two clock bases")
s.wire("rk_p", "3f"); s.wire("rk_n", "3f"); s.wire("ref_p", "10f"); s.wire("ref_n", "10f")
latch("im", taps[-2], "rk_n", "rk_p", ("im_p", "im_n"))
latch("is", ("im_p", "im_n"), "rk_p", "rk_n", ("iw_p", "iw_n"))

s.group("in_window to CMOS")
s.npn(nm("Q"), "vcc", "iw_p", "ie1_p", note="two followers: gates near 0.9 V")
tail("ie1_p", 0.5, note="half unit: a static flag")
s.npn(nm("Q"), "vcc", "iw_n", "ie1_n")
tail("ie1_n", 0.5)
s.npn(nm("Q"), "vcc", "ie1_p", "ie2_p")
tail("ie2_p", 0.5, note="half unit: a static flag")
s.npn(nm("Q"), "vcc", "ie1_n", "ie2_n")
tail("ie2_n", 0.5)
s.mos(nm("M"), "sg13_lv_nmos", "ic_y", "ie2_p", "ic_s", 2e-6, 0.13e-6, 1, note="thin-oxide pair, gates under 1.2 V: w=2u")
s.mos(nm("M"), "sg13_lv_nmos", "ic_d", "ie2_n", "ic_s", 2e-6, 0.13e-6, 1)
tail("ic_s", 1, note="1 unit, near triode at 0.2 V: speed not needed")
s.mos(nm("M"), "sg13_lv_pmos", "ic_d", "ic_d", "vddl", 1e-6, 0.13e-6, 1, note="mirror load on vddl, w=1u")
s.mos(nm("M"), "sg13_lv_pmos", "ic_y", "ic_d", "vddl", 1e-6, 0.13e-6, 1)
s.cell("sg13g2_inv_1", "x8", dict(A="ic_y", Y="in_window"), note="restores the level, drives the controller flop")
for n in ("ie1_p", "ie1_n", "ie2_p", "ie2_n", "ic_s", "ic_d", "ic_y"):
    s.wire(n, "2f")
s.wire("in_window", "10f")
for n in ("pulse", "pulse_b", "delay1", "delay0", "d0_b", "s2", "s3", "s2_b", "s3_b", "suppress", "sup", "sup_b",
          "l2_g", "l2_gb", "l3_g", "l3_gb", "wn_g", "wf_g"):
    s.wire(n, "2f")
s.wire("vbn", "10f")
s.wire("div_p", "3f"); s.wire("div_n", "3f")

# Write the sheet
s.write(xsch.output("sel_gen"))
