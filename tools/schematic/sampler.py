"""sampler schematic"""

import xsch

grid = xsch.Grid()

# List ports in subcircuit order
ports = [("mux_p", "ipin"), ("mux_n", "ipin"), ("ref_p", "ipin"), ("ref_n", "ipin")]
ports += [(f"strim{i}", "ipin") for i in range(5, -1, -1)]
ports += [("early", "opin"), ("vbn", "ipin"), ("vcc", "iopin"), ("vddl", "iopin"), ("vss", "iopin")]

d = []
# data followers and level shift
d += [grid.npn("Q1", "vcc", "mux_p", "de_p", 1, "follower, only its base loads the mux node"),
      grid.npn("Q2", "vcc", "mux_n", "de_n", 1, "follower, only its base loads the mux node"),
      grid.rppd("R1", "de_p", "dt_p", 0.5, 9.57, "5 k over 7.5 k: latch inputs at 0.93 V"),
      grid.rppd("R2", "de_n", "dt_n", 0.5, 9.57, "5 k over 7.5 k: latch inputs at 0.93 V"),
      grid.cmim("C7", "de_p", "dt_p", 2.9, 2.9, note="13 fF, about compensates the divider"),
      grid.cmim("C8", "de_n", "dt_n", 2.9, 2.9, note="13 fF, about compensates the divider"),
      grid.rppd("R3", "dt_p", "vss", 0.5, 14.5, "7.5 k, 0.12 mA in the follower"),
      grid.rppd("R4", "dt_n", "vss", 0.5, 14.5, "7.5 k, 0.12 mA in the follower")]

# replica of the mux reference pair
d += [grid.npn("Q3", "rn", "ref_p", "rt", 1, "Nx=1, the mux reference pair"),
      grid.npn("Q4", "rp", "ref_n", "rt", 1, "Nx=1, the mux reference pair"),
      grid.rppd("R5", "vcc", "rp", 1, 1.66, "500 ohm, the mux load"),
      grid.rppd("R6", "vcc", "rn", 1, 1.66, "500 ohm, the mux load"),
      grid.mos("M1", "hv_nmos", "rt", "vbn", "vss", "vss", 60, 1, 12, note="6 units, 0.6 mA as in the mux")]

# clock followers and level shift
d += [grid.npn("Q5", "vcc", "rp", "ce_p", 1, "follower"),
      grid.npn("Q6", "vcc", "rn", "ce_n", 1, "follower"),
      grid.rppd("R7", "ce_p", "ct_p", 0.5, 15.47, "8 k over 10 k: pair gates at 0.85 V"),
      grid.rppd("R8", "ce_n", "ct_n", 0.5, 15.47, "8 k over 10 k: pair gates at 0.85 V"),
      grid.cmim("C9", "ce_p", "ct_p", 3.6, 3.6, note="20 fF, passes the whole edge"),
      grid.cmim("C10", "ce_n", "ct_n", 3.6, 3.6, note="20 fF, passes the whole edge"),
      grid.rppd("R9", "ct_p", "vss", 0.5, 19.4, "10 k, 86 uA; less slows the falling edge"),
      grid.rppd("R10", "ct_n", "vss", 0.5, 19.4, "10 k, 86 uA; less slows the falling edge")]

# CML to CMOS
d += [grid.mos("M2", "lv_nmos", "c2c", "ct_p", "ct", "vss", 3, 0.13, note="3u, switches fully on 0.2 V"),
      grid.mos("M3", "lv_nmos", "cm", "ct_n", "ct", "vss", 3, 0.13, note="3u, switches fully on 0.2 V"),
      grid.mos("M4", "lv_pmos", "cm", "cm", "vddl", "vddl", 3, 0.13, note="3u mirror leaves headroom on 1.2 V"),
      grid.mos("M5", "lv_pmos", "c2c", "cm", "vddl", "vddl", 3, 0.13, note="3u mirror leaves headroom on 1.2 V"),
      grid.mos("M6", "hv_nmos", "ct", "vbn", "vss", "vss", 30, 1, 6, note="3 units, 0.3 mA"),
      grid.mos("M7", "lv_nmos", "ck0", "c2c", "vss", "vss", 0.5, 0.13, note="skewed for the rising ck0, light on c2c"),
      grid.mos("M8", "lv_pmos", "ck0", "c2c", "vddl", "vddl", 2, 0.13, note="skewed for the rising ck0"),
      grid.mos("M9", "lv_nmos", "ckt", "ck0", "vss", "vss", 3.5, 0.13, note="3.5u pulls the trim node down, sets the step"),
      grid.mos("M10", "lv_pmos", "ckt", "ck0", "vddl", "vddl", 2.5, 0.13, note="2.5u recharges the full trim load in a half period"),
      grid.mos("M11", "lv_nmos", "clk", "ckt", "vss", "vss", 1, 0.13, note="skewed for the rising latch clock"),
      grid.mos("M12", "lv_pmos", "clk", "ckt", "vddl", "vddl", 4, 0.13, note="skewed for the rising latch clock")]

# delay trim
units = [1, 2, 4, 8, 16, 30]
for bit in range(6):
    n = 2 ** bit
    sw = 0.5 * n
    ng = 1 if sw <= 4 else int(sw / 2)
    note = f"{units[bit]} units of 2 fF"
    if bit == 5:
        note = "30 units, not 32: delay grows faster than the load"
    d += [grid.cmim(f"C{bit + 1}", "ckt", f"tx{bit}", 1.14, 1.14, units[bit], note=note),
          grid.mos(f"M{13 + bit}", "lv_nmos", f"tx{bit}", f"strim{bit}", "vss", "vss", sw, 0.13, ng,
              note="0.5u a unit, 10 ps with its capacitor")]

# StrongARM
d += [grid.mos("M19", "lv_nmos", "cs", "clk", "vss", "vss", 2, 0.13, note="tail"),
      grid.mos("M20", "lv_nmos", "di_n", "dt_p", "cs", "vss", 2, 0.13, note="input pair"),
      grid.mos("M21", "lv_nmos", "di_p", "dt_n", "cs", "vss", 2, 0.13, note="input pair"),
      grid.mos("M22", "lv_nmos", "sa_n", "sa_p", "di_n", "vss", 1, 0.13, note="latch"),
      grid.mos("M23", "lv_nmos", "sa_p", "sa_n", "di_p", "vss", 1, 0.13, note="latch"),
      grid.mos("M24", "lv_pmos", "sa_n", "sa_p", "vddl", "vddl", 1, 0.13, note="latch"),
      grid.mos("M25", "lv_pmos", "sa_p", "sa_n", "vddl", "vddl", 1, 0.13, note="latch"),
      grid.mos("M26", "lv_pmos", "sa_n", "clk", "vddl", "vddl", 0.5, 0.13, note="reset"),
      grid.mos("M27", "lv_pmos", "sa_p", "clk", "vddl", "vddl", 0.5, 0.13, note="reset"),
      grid.mos("M28", "lv_pmos", "di_n", "clk", "vddl", "vddl", 0.5, 0.13, note="reset"),
      grid.mos("M29", "lv_pmos", "di_p", "clk", "vddl", "vddl", 0.5, 0.13, note="reset")]

# hold latch
d += [grid.cell("x1", "nand2_1", dict(A="sa_n", B="qb", Y="q"), "sa_n low sets early"),
      grid.cell("x2", "nand2_1", dict(A="sa_p", B="q", Y="qb"), "holds through the reset phase"),
      grid.cell("x3", "buf_1", dict(A="q", X="early"), "drives the controller")]

# wire loads
loads = [("mux_p", "5f"), ("mux_n", "5f"), ("ref_p", "5f"), ("ref_n", "5f"), ("de_p", "2f"), ("de_n", "2f"),
         ("dt_p", "5f"), ("dt_n", "5f"), ("rp", "3f"), ("rn", "3f"), ("rt", "2f"), ("ce_p", "2f"),
         ("ce_n", "2f"), ("ct_p", "2f"), ("ct_n", "2f"), ("ct", "1f"), ("cm", "1f"), ("c2c", "2f"),
         ("ck0", "2f"), ("ckt", "5f"), ("clk", "5f"), ("cs", "1f"), ("di_n", "1f"), ("di_p", "1f"),
         ("sa_n", "2f"), ("sa_p", "2f"), ("q", "1f"), ("qb", "1f"), ("early", "10f")]
loads += [(f"tx{b}", "1f") for b in range(6)] + [(f"strim{b}", "5f") for b in range(6)]
for index, (net, c) in enumerate(loads):
    d.append(grid.cpara(f"C{20 + index}", net, c, "wire"))

# Write the sheet
grid.write(xsch.output("sampler"), "sampler", ports, d, columns=8)
