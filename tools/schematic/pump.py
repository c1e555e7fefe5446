"""pump schematic"""

import xsch

P = dict(
    icp_m=3,
    src_w=20, src_ng=4,
    swp_w=4, swn_w=2, sw_l=0.45,
    ls_nw=16, ls_pw=1, ls_pa=2, ls_pb=4,
    inv1_nw=2, inv1_pw=4, inv2_nw=4, inv2_pw=8, inv3_nw=3, inv3_pw=6, dn_skew=0.82,
    cm=0.5, cdum=1.0, da_scale=2, ca_scale=1,
    ota_tail_w=1, ota_tail_l=2,
    dac_ref_m=4, lsb_w=1, lsb_l=4, dac_nw=0.5, dac_nl=3,
    rseg=97,
)

s = xsch.SectionSheet("pump: replica-biased charge pump")
ports = [("ipin", "up"), ("ipin", "dn")] + [("ipin", f"trim{k}") for k in range(5, -1, -1)] + \
        [("ipin", f"preset{k}") for k in range(6, -1, -1)] + \
        [("ipin", "loop_hold"), ("opin", "vctrl"), ("opin", "above_preset"), ("ipin", "vbn"),
         ("iopin", "vcc"), ("iopin", "vddl"), ("iopin", "vss")]

# Add ports in subcircuit order
for kind, lab in ports:
    s.port(kind, lab)

m = P["icp_m"]
sl = P["sw_l"]


def cmim_side(farad):
    return round((farad / 1.52e-15) ** 0.5, 1)


s.section("pump core: I_cp = m x 100 uA, set by m on the sources and their switches", 0, 0)
s.pmos("up_t", "vbp", "vcc", P["src_w"], 1, P["src_ng"], m, f"UP source, 100 uA a unit, m={m}: long L for match")
s.pmos("vctrl", "up_on_n", "up_t", P["swp_w"], sl, 2, m, "UP switch: small gate for fast edges")
s.pmos("vdum", "up_off_n", "up_t", P["swp_w"], sl, 2, m, "UP steer: up_t stays at vctrl while off")
s.nmos("dn_t", "vbnf", "vss", 10, 1, 2, m, f"DN sink: unit tails, m={m}")
s.nmos("vctrl", "dn_on", "dn_t", P["swn_w"], sl, 2, m, "DN switch: small gate for fast edges")
s.nmos("vdum", "dn_off", "dn_t", P["swn_w"], sl, 2, m, "DN steer: dn_t stays at vctrl while off")
s.cmim("vctrl", "vss", 36.3, 36.3, "loop cap: 2 pF")

s.section("vdum balance: aux sources on only while their side pulses", 0, 350)
s.pmos("ua_t", "up_on_n", "vcc", P["swp_w"], sl, 2, m, "aux UP switch, as the UP switch")
s.pmos("vdum", "vbp_a", "ua_t", P["src_w"], 1, P["src_ng"], m, "aux UP: replaces the UP source at vdum during UP")
s.nmos("vdum", "vbn_a", "da_t", 10, 1, 2, m, "aux DN: replaces the DN sink at vdum during DN")
s.nmos("da_t", "dn_on", "vss", P["swn_w"], sl, 2, m, "aux DN switch, as the DN switch")
s.pmos("vbp_a", "vss", "vbp", 0.5, 10, 1, 1, "about 100k: the aux source kicks its own gate, not vbp")
s.cmim("vbp_a", "vcc", cmim_side(0.5e-12), cmim_side(0.5e-12), "0.5 pF")
s.nmos("vbn_a", "vcc", "vbn", 0.5, 10, 1, 1, "about 100k: the aux sink kicks its own gate, not vbn")
s.cmim("vbn_a", "vss", cmim_side(0.5e-12), cmim_side(0.5e-12), "0.5 pF")
s.nmos("vbnf", "vcc", "vbn", 0.5, 10, 1, 1,
       "vbn filter, about 100k: a MOS, since rppd at zero current stalls the operating point")
s.cmim("vbnf", "vss", cmim_side(1e-12), cmim_side(1e-12), "1 pF: keeps switch kicks off the shared vbn")

s.section("replica and amplifier", 0, 700)
s.pmos("rp_t", "vbp", "vcc", P["src_w"], 1, P["src_ng"], 1, "replica: one UP source unit")
s.pmos("vrep", "vss", "rp_t", P["swp_w"], sl, 2, 1, "one UP switch unit, always on")
s.nmos("vrep", "vcc", "rn_t", P["swn_w"], sl, 2, 1, "one DN switch unit, always on")
s.nmos("rn_t", "vbnf", "vss", 10, 1, 2, 1, "replica: one unit tail")
s.cmim("vbp", "vrep", cmim_side(P["cm"] * 1e-12), cmim_side(P["cm"] * 1e-12),
       f"Miller {P['cm']} pF: vbp dominant, vrep fast")
s.cmim("vdum", "vss", cmim_side(P["cdum"] * 1e-12), cmim_side(P["cdum"] * 1e-12),
       f"{P['cdum']} pF: holds vdum between buffer corrections")


def ota(prefix, inp, inn, out, section_y, what, scale=1):
    """Rail-to-rail OTA: an nMOS and a pMOS pair, each with three mirrors into one output."""
    s.section(f"{what}: rail-to-rail OTA", 0, section_y)
    tw, tl = P["ota_tail_w"] * scale, P["ota_tail_l"]
    p = prefix
    tail = f"{5 * scale} uA"
    s.nmos(f"{p}_ns", "vbn", "vss", tw, tl, 1, 1, f"nMOS pair tail, {tail}")
    s.nmos(f"{p}_na", inn, f"{p}_ns", 10, 1, 2, 1, "nMOS pair: works above 1 V")
    s.nmos(f"{p}_nb", inp, f"{p}_ns", 10, 1, 2, 1, "nMOS pair")
    s.pmos(f"{p}_na", f"{p}_na", "vcc", 4, 1, 1, 1, "load, 1:1 mirror")
    s.pmos(f"{p}_nb", f"{p}_nb", "vcc", 4, 1, 1, 1, "load, 1:1 mirror")
    s.pmos(out, f"{p}_nb", "vcc", 4, 1, 1, 1, "sources the b current into the output")
    s.pmos(f"{p}_nc", f"{p}_na", "vcc", 4, 1, 1, 1, "turns the a current down")
    s.nmos(f"{p}_nc", f"{p}_nc", "vss", 2, 1, 1, 1, "1:1 mirror")
    s.nmos(out, f"{p}_nc", "vss", 2, 1, 1, 1, "sinks the a current from the output")
    s.pmos(f"{p}_ps", "vbpa", "vcc", 2 * tw, tl, 1, 1, f"pMOS pair tail, {tail}")
    s.pmos(f"{p}_pd", inn, f"{p}_ps", 20, 1, 4, 1, "pMOS pair: works below 1.3 V", b=f"{p}_ps")
    s.pmos(f"{p}_pe", inp, f"{p}_ps", 20, 1, 4, 1, "pMOS pair", b=f"{p}_ps")
    s.nmos(f"{p}_pd", f"{p}_pd", "vss", 2, 1, 1, 1, "load, 1:1 mirror")
    s.nmos(f"{p}_pe", f"{p}_pe", "vss", 2, 1, 1, 1, "load, 1:1 mirror")
    s.nmos(out, f"{p}_pe", "vss", 2, 1, 1, 1, "sinks the e current from the output")
    s.nmos(f"{p}_pf", f"{p}_pd", "vss", 2, 1, 1, 1, "turns the d current up")
    s.pmos(f"{p}_pf", f"{p}_pf", "vcc", 4, 1, 1, 1, "1:1 mirror")
    s.pmos(out, f"{p}_pf", "vcc", 4, 1, 1, 1, "sources the d current into the output")
    for net in ["ns", "na", "nb", "nc", "ps", "pd", "pe", "pf"]:
        s.wire(f"{p}_{net}", "2f")


s.section("OTA pMOS tail bias", 0, 1400)
s.nmos("vbpa", "vbn", "vss", P["ota_tail_w"], P["ota_tail_l"], 1, 1, "5 uA from vbn")
s.pmos("vbpa", "vbpa", "vcc", 2 * P["ota_tail_w"], P["ota_tail_l"], 1, 1, "diode for the pMOS tails")
ota("ra", "vrep", "vctrl", "vbp", 2000, "replica amplifier: vrep to vctrl through vbp")
ota("da", "vctrl", "vdum", "vdum", 2400, "steering node buffer", P["da_scale"])


def inverter(inp, out, nw, pw, note, supply="vcc"):
    s.pmos(out, inp, supply, pw, sl, 1, 1, note, b=supply)
    s.nmos(out, inp, "vss", nw, sl, 1, 1, note)


def static_shifter(prefix, inp, inn, note):
    """Cross-coupled 1.2 V to 2.5 V shifter for a static signal."""
    s.nmos(f"{prefix}_a", inp, "vss", 4, sl, 1, 1, note)
    s.nmos(f"{prefix}_b", inn, "vss", 4, sl, 1, 1, note)
    s.pmos(f"{prefix}_a", f"{prefix}_b", "vcc", 1, sl, 1, 1, "weak: the nMOS must win")
    s.pmos(f"{prefix}_b", f"{prefix}_a", "vcc", 1, sl, 1, 1, "weak: the nMOS must win")


def pulse_shifter(prefix, drive, drive_r, note):
    """Cross-coupled shifter: a falls fast as the input rises and rises later through its weak pMOS."""
    s.nmos(f"{prefix}_a", drive, "vss", P["ls_nw"], sl, 2, 1, note)
    s.nmos(f"{prefix}_b", drive_r, "vss", P["ls_nw"], sl, 2, 1, "16u at 1.2 V gate: beats the 4u pull-up")
    s.pmos(f"{prefix}_a", f"{prefix}_b", "vcc", P["ls_pa"], sl, 1, 1, "weak pull-up: the same stretch on UP and DN")
    s.pmos(f"{prefix}_b", f"{prefix}_a", "vcc", P["ls_pb"], sl, 1, 1,
           "b fully high early, so the release does not depend on the width")


s.section("UP and DN gating and level shift", 0, 2800)
s.cell("nand2_2", dict(A="up", B="loop_hold_n", Y="upg_n"), "loop_hold blocks the pump")
s.cell("inv_4", dict(A="upg_n", Y="upg"), "x4 for the 16u shifter gate")
s.cell("inv_4", dict(A="upg", Y="upg_r"), "release drive, one stage later")
s.cell("nand2_2", dict(A="dn", B="loop_hold_n", Y="dng_n"), "as UP")
s.cell("inv_4", dict(A="dng_n", Y="dng"), "as UP")
s.cell("inv_4", dict(A="dng", Y="dng_r"), "as UP")
pulse_shifter("lu", "upg", "upg_r", "UP shifter, 16u at 1.2 V gate")
pulse_shifter("ld", "dng", "dng_r", "DN shifter, as UP")
# Both mains sit behind a 4u/8u stage and turn on one stage before their steer turns off, so neither
# tail node is left open at turn-on. The DN stage's weaker pMOS trims the UP and DN widths equal at tt.
inverter("lu_a", "lu_y", P["inv1_nw"], P["inv1_pw"], "small stage")
inverter("lu_y", "up_on_n", P["inv2_nw"], P["inv2_pw"], "drives the UP and aux UP switches")
inverter("up_on_n", "up_off_n", P["inv3_nw"], P["inv3_pw"], "drives the UP steer")
inverter("ld_a", "ld_y", P["inv1_nw"], P["inv1_pw"], "small stage")
inverter("ld_y", "ld_w", P["inv1_nw"], P["inv1_pw"], "DN needs one more inversion")
dn_pw = round(P["inv2_pw"] * P["dn_skew"], 2)
inverter("ld_w", "dn_on", P["inv2_nw"], dn_pw, f"drives the DN switches; {dn_pw}u pMOS sets zero offset")
inverter("dn_on", "dn_off", P["inv3_nw"], P["inv3_pw"], "drives the DN steer")

s.section("trim DAC: 18 nA steps, two's complement, from the pump's vbn", 0, 3500)
s.nmos("tr_p", "vbn", "vss", 1, 4, 1, 1, "DAC reference, about 2.5 uA")
s.pmos("tr_p", "tr_p", "vcc", P["lsb_w"], P["lsb_l"], 1, P["dac_ref_m"], f"m={P['dac_ref_m']}: sets the 18 nA step")
s.pmos("vctrl", "tr_p", "vcc", P["lsb_w"], P["lsb_l"], 1, 1, "fixed source: +32 steps")
s.pmos("tr_n", "tr_p", "vcc", P["lsb_w"], P["lsb_l"], 1, 1, "32 steps into the sink diode")
s.nmos("tr_n", "tr_n", "vss", P["dac_nw"], P["dac_nl"], 1, 32, "32 step cells: small, so tr_n settles in 60 ns")
s.nmos("vctrl", "tr_n", "vss", P["dac_nw"], P["dac_nl"], 1, 1, "fixed sink: -1 step")
for k in range(6):
    gate = "trim5" if k == 5 else f"trim{k}_n"
    s.nmos("vctrl", "tr_n", f"tk{k}", P["dac_nw"], P["dac_nl"], 1, 2 ** k, f"sink of {2 ** k} steps")
    s.nmos(f"tk{k}", gate, "vss", 1, sl, 1, 1, "grounded switch: a 1.2 V gate suffices")
    if k < 5:
        s.cell("inv_1", dict(A=f"trim{k}", Y=f"trim{k}_n"), "low bits sink when 0")

s.section("preset ladder: R-2R of 50k segments, 0.6 to 1.8 V", 0, 4400)
R = P["rseg"]
for k in range(7):
    s.nmos(f"px{k}", f"preset{k}", "vss", 1, sl, 1, 1, "ratioed shift: static bit")
    s.pmos(f"px{k}", "vss", "vcc", 0.5, 8, 1, 1, "weak load, 1 uA while the bit is set")
    inverter(f"px{k}", f"leg{k}", 4, 12, "leg driver: a few hundred ohm against 100k")
    s.rppd(f"leg{k}", f"lm{k}", R, note="50k segment")
    s.rppd(f"lm{k}", f"n{k}", R, note="2R leg: two segments")
    if k < 6:
        s.rppd(f"n{k}", f"n{k + 1}", R, note="R")
s.rppd("n0", "lt", R, note="termination 2R")
s.rppd("lt", "vss", R, note="termination 2R")
s.rppd("vcc", "lo", R, note="2R to vcc: 0.6 V at code 0")
s.rppd("lo", "n6", R, note="2R to vcc")
s.rppd("n6", "vss", 1.75 * R, note="1.75R to vss: 1.2 V span")

s.section("hold switch and comparator", 0, 5400)
s.cell("inv_1", dict(A="loop_hold", Y="loop_hold_n"), "hold complement")
static_shifter("lh", "loop_hold", "loop_hold_n", "hold shifter: static, 4u beats 1u")
s.nmos("vctrl", "lh_b", "n6", 2, sl, 1, 1, "hold gate: 2 pF through the 24k tap settles in 400 ns")
s.pmos("vctrl", "lh_a", "n6", 2, sl, 1, 1, "hold gate, pMOS half for the top of the range")
ota("ca", "vctrl", "n6", "cmp_o", 5800, "comparator", P["ca_scale"])
s.nmos("cmp_o", "lh_b", "vss", 1, sl, 1, 1, "holds the output low while held: vctrl equals the tap")
inverter("cmp_o", "cmp_y", 1, 6, "shifts down to vddl: wide pMOS, it sees at most 1.2 V", supply="vddl")
s.cell("inv_1", dict(A="cmp_y", Y="above_preset"), "restores a 1.2 V edge")

s.section("wire loads", 0, 7000)
loads = [("up", "10f"), ("dn", "10f"), ("vctrl", "20f"), ("vdum", "10f"), ("vrep", "5f"), ("vbp", "10f"),
         ("up_t", "5f"), ("dn_t", "5f"), ("rp_t", "3f"), ("rn_t", "3f"), ("vbn", "10f"), ("vbnf", "5f"),
         ("vbp_a", "3f"), ("vbn_a", "3f"), ("ua_t", "3f"), ("da_t", "3f"), ("vbpa", "5f"),
         ("upg", "3f"), ("upg_n", "2f"), ("upg_r", "3f"), ("dng", "3f"), ("dng_n", "2f"), ("dng_r", "3f"),
         ("lu_a", "3f"), ("lu_b", "3f"), ("ld_a", "3f"), ("ld_b", "3f"), ("lu_y", "3f"), ("ld_y", "3f"),
         ("ld_w", "3f"), ("up_on_n", "5f"), ("up_off_n", "5f"), ("dn_on", "5f"), ("dn_off", "5f"),
         ("loop_hold", "5f"), ("loop_hold_n", "2f"), ("lh_a", "3f"), ("lh_b", "3f"), ("tr_p", "3f"),
         ("tr_n", "5f"), ("n6", "10f"), ("cmp_o", "3f"), ("cmp_y", "2f"), ("above_preset", "10f")]
loads += [(f"trim{k}", "5f") for k in range(6)] + [(f"trim{k}_n", "1f") for k in range(5)]
loads += [(f"tk{k}", "1f") for k in range(6)]
loads += [(f"preset{k}", "5f") for k in range(7)] + [(f"px{k}", "1f") for k in range(7)]
loads += [(f"leg{k}", "3f") for k in range(7)] + [(f"lm{k}", "2f") for k in range(7)]
loads += [(f"n{k}", "3f") for k in range(6)] + [("lt", "2f"), ("lo", "2f")]
for net, c in loads:
    s.wire(net, c)

# Write the sheet
s.write(xsch.output("pump"))
