"""osc_mux schematic"""

import xsch

P = dict(rl=1.66, wm=67, wx=55)
hv_n = "sg13_hv_nmos"
s = xsch.PlacedSheet()

# Place loads, pairs and tails
s.res(100, -300, "vcc", "out_p", 1, P["rl"], note="500 ohm: 0.7 mA gives 350 mV")
s.res(500, -300, "vcc", "out_n", 1, P["rl"], note="500 ohm: 0.7 mA gives 350 mV")
s.npn(100, 0, "out_n", "ring_p", "er", note="ring pair")
s.npn(300, 0, "out_p", "ring_n", "er")
s.npn(500, 0, "out_n", "ref_p", "ef", note="reference pair")
s.npn(700, 0, "out_p", "ref_n", "ef")
s.npn(900, 0, "out_n", "out_p", "ex", note="cross-coupled pair")
s.npn(1100, 0, "out_p", "out_n", "ex")
s.npn(300, 250, "er", "sel_n", "es", note="select pair: sel_p high passes the reference")
s.npn(500, 250, "ef", "sel_p", "es")
s.mos(hv_n, 400, 500, "es", "vbm", "vss", "vss", P["wm"], 1, ng=12, note="67u: makes up for the low Vds under the select pair, and with the 55u latch tail brings the ring path to a stage delay")
s.mos(hv_n, 1000, 500, "ex", "vbx", "vss", "vss", P["wx"], 1, ng=12, note="55u: smaller latch share, see the switching tail")

# Add the wire loads
s.wire(1300, 0, "out_p", "6f")
s.wire(1400, 0, "out_n", "6f")
s.wire(1300, 200, "er", "3f")
s.wire(1400, 200, "ef", "3f")
s.wire(1300, 400, "es", "3f")
s.wire(1400, 400, "ex", "3f")
s.wire(1500, 0, "ring_p", "2f")
s.wire(1600, 0, "ring_n", "2f")
s.wire(1500, 200, "ref_p", "5f")
s.wire(1600, 200, "ref_n", "5f")
s.wire(1500, 400, "sel_p", "5f")
s.wire(1600, 400, "sel_n", "5f")

# Write the sheet
s.write(xsch.output("osc_mux"), "osc_mux: ring stage 1 with reference path",
        [("ipin", "ring_p"), ("ipin", "ring_n"), ("ipin", "ref_p"), ("ipin", "ref_n"), ("ipin", "sel_p"), ("ipin", "sel_n"),
         ("ipin", "vbm"), ("ipin", "vbx"), ("opin", "out_p"), ("opin", "out_n"), ("iopin", "vcc"), ("iopin", "vss")])
