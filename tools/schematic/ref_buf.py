"""ref_buf schematic"""

import xsch

P = dict(
    drive_units=3, r_drive=1000, own_units=2, r_own=1500,
    sh_units=2, r_sh=1500,
    ef1_units=0.5, ef2_units=1, pair_units=2, nw=5, pw=2, inv="sg13g2_inv_2",
)

RSH = 258.5


def rlen(r, w=1e-6):
    return (r - 70e-6 / w) * (w + 6e-9) / RSH


s = xsch.GroupSheet("ref_buf: reference to CML, PFD inputs to CMOS")

# Add ports in subcircuit order
for name, kind in [("ref_in", "in"), ("gate_p", "in"), ("gate_n", "in"), ("ref_p", "out"), ("ref_n", "out"),
                   ("ref_cmos", "out"), ("ring_cmos", "out"), ("vbn", "in"), ("vcc", "inout"), ("vddl", "inout"),
                   ("vss", "inout")]:
    s.port(name, kind)

count = {"Q": 0, "M": 0, "R": 0}


def nm(prefix):
    count[prefix] += 1
    return f"{prefix}{count[prefix]}"


def units_text(u):
    return {0.5: "half unit", 1: "1 unit"}.get(u, f"{u:g} units")


def tail(node, units=1, note=None):
    w = 10e-6 * units
    ng = max(1, int(round(2 * units)))
    s.mos(nm("M"), "sg13_hv_nmos", node, "vbn", "vss", w, 1e-6, ng,
          note=note or f"{units_text(units)}: {units * 100:g} uA")


def loads(a, b, r, units):
    note = f"{r / 1000:g}k: {units * 100:g} uA gives 300 mV"
    s.res(nm("R"), "vcc", a, 1e-6, rlen(r), note=note)
    s.res(nm("R"), "vcc", b, 1e-6, rlen(r), note=note)


def pair(tag, inp, out, units, r, note=None, tail_note=None):
    loads(out[0], out[1], r, units)
    s.npn(nm("Q"), out[1], inp[0], f"{tag}_e", note=note)
    s.npn(nm("Q"), out[0], inp[1], f"{tag}_e")
    tail(f"{tag}_e", units, note=tail_note)
    s.wire(f"{tag}_e", "1f")


def converter(tag, inp, out, note):
    s.group(f"CML to CMOS, {note}")
    e1p, e1n, gp, gn, cs, dd, y = (f"{tag}_{x}" for x in ("e1p", "e1n", "gp", "gn", "cs", "dd", "y"))
    s.npn(nm("Q"), "vcc", inp[0], e1p, note="two followers: gates near 0.9 V")
    tail(e1p, P["ef1_units"], note=f"{units_text(P['ef1_units'])}: one base to drive")
    s.npn(nm("Q"), "vcc", inp[1], e1n)
    tail(e1n, P["ef1_units"])
    s.npn(nm("Q"), "vcc", e1p, gp)
    tail(gp, P["ef2_units"], note=f"{units_text(P['ef2_units'])}: slews the pair gates")
    s.npn(nm("Q"), "vcc", e1n, gn)
    tail(gn, P["ef2_units"])
    s.mos(nm("M"), "sg13_lv_nmos", y, gp, cs, P["nw"] * 1e-6, 0.13e-6, 1,
          note=f"thin-oxide pair, gates under 1.2 V: w={P['nw']:g}u")
    s.mos(nm("M"), "sg13_lv_nmos", dd, gn, cs, P["nw"] * 1e-6, 0.13e-6, 1)
    tail(cs, P["pair_units"], note=f"{units_text(P['pair_units'])}, near triode at 0.2 V: fast pull-down of y")
    s.mos(nm("M"), "sg13_lv_pmos", dd, dd, "vddl", P["pw"] * 1e-6, 0.13e-6, 1,
          note=f"mirror load on vddl, w={P['pw']:g}u")
    s.mos(nm("M"), "sg13_lv_pmos", y, dd, "vddl", P["pw"] * 1e-6, 0.13e-6, 1)
    s.cell(P["inv"], f"x{tag}", dict(A=y, Y=out), note="drives the PFD flop clock")
    for n in (e1p, e1n, gp, gn, cs, dd, y):
        s.wire(n, "2f")
    s.wire(out, "2f")


s.group("input buffers")
s.cell("sg13g2_inv_4", "x1", dict(A="ref_in", Y="ra"), note="sized for the switch gates")
s.cell("sg13g2_inv_4", "x2", dict(A="ra", Y="rb"), note="true and complement for the switch pair")
s.wire("ref_in", "5f"); s.wire("ra", "3f"); s.wire("rb", "3f")

s.group("CMOS to CML")
s.mos(nm("M"), "sg13_hv_nmos", "sh_n", "rb", "sh_e", 20e-6, 0.45e-6, 4, note="w=20u: full current at 1.2 V gate drive")
s.mos(nm("M"), "sg13_hv_nmos", "sh_p", "ra", "sh_e", 20e-6, 0.45e-6, 4)
tail("sh_e", P["sh_units"], note=f"{units_text(P['sh_units'])}: 300 mV in 1.5k")
loads("sh_p", "sh_n", P["r_sh"], P["sh_units"])
s.wire("sh_e", "2f"); s.wire("sh_p", "5f"); s.wire("sh_n", "5f")

s.group("reference drivers")
pair("dr", ("sh_p", "sh_n"), ("ref_p", "ref_n"), P["drive_units"], P["r_drive"],
     note="Nx=1: drives the mux, sampler and sel_gen", tail_note="3 units: 300 mV in 1k, crosses with ro")
pair("ow", ("sh_p", "sh_n"), ("ro_p", "ro_n"), P["own_units"], P["r_own"],
     note="Nx=1: current and load of the sel_gen gate driver", tail_note="2 units, as the gate driver")
s.wire("ref_p", "20f"); s.wire("ref_n", "20f")
s.wire("ro_p", "17f"); s.wire("ro_n", "17f")
s.wire("gate_p", "2f"); s.wire("gate_n", "2f")

converter("cr", ("ro_p", "ro_n"), "ref_cmos", "reference")
converter("cg", ("gate_p", "gate_n"), "ring_cmos", "PFD gate")
s.wire("vbn", "10f")

# Write the sheet
s.write(xsch.output("ref_buf"))
