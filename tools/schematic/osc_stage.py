"""osc_stage schematic"""

import xsch

P = dict(rl=1.66)
hv_n = "sg13_hv_nmos"
s = xsch.PlacedSheet()

# Place loads, pairs and tails
s.res(100, -300, "vcc", "out_p", 1, P["rl"], note="500 ohm: 0.7 mA gives 350 mV")
s.res(500, -300, "vcc", "out_n", 1, P["rl"], note="500 ohm: 0.7 mA gives 350 mV")
s.npn(100, 0, "out_n", "in_p", "em", note="Nx=1: least collector load")
s.npn(300, 0, "out_p", "in_n", "em")
s.npn(500, 0, "out_n", "out_p", "ex", note="cross-coupled pair: its share of the current sets the delay")
s.npn(700, 0, "out_p", "out_n", "ex")
s.npn(900, -150, "out_n", "vcc", "vcc", note="dummy collectors: match the mux's reference pair")
s.npn(1100, -150, "out_p", "vcc", "vcc")
s.mos(hv_n, 200, 300, "em", "vbm", "vss", "vss", 60, 1, ng=12, note="six units: whole stage current")
s.mos(hv_n, 600, 300, "ex", "vbx", "vss", "vss", 60, 1, ng=12, note="six units: whole stage current")

# Add the wire loads
s.wire(1300, 0, "out_p", "6f")
s.wire(1400, 0, "out_n", "6f")
s.wire(1300, 200, "em", "3f")
s.wire(1400, 200, "ex", "3f")
s.wire(1300, 400, "in_p", "2f")
s.wire(1400, 400, "in_n", "2f")

# Write the sheet
s.write(xsch.output("osc_stage"), "osc_stage: ring stage",
        [("ipin", "in_p"), ("ipin", "in_n"), ("ipin", "vbm"), ("ipin", "vbx"), ("opin", "out_p"), ("opin", "out_n"), ("iopin", "vcc"), ("iopin", "vss")])
