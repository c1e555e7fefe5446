"""osc_tail schematic"""

import xsch

P = dict(pa=4.53, pb=5.37, pr=2.5, rw=1.8, tw=2.0, tl=2.5, rdl=78, win=0.8, wout=3.2)
s = xsch.PlacedSheet()
hv_n, hv_p = "sg13_hv_nmos", "sg13_hv_pmos"

# Place the mirror and steering pairs
s.mos(hv_n, 0, 300, "pb", "vbn", "vss", "vss", 10, 1, ng=2, note="unit tail: one unit into the mirror")
s.mos(hv_p, 0, 0, "pb", "pb", "vcc", "vcc", 10, 1, ng=2, note="mirror input")
s.mos(hv_p, 300, 0, "vbm", "pb", "vcc", "vcc", P["pa"], 1, ng=2, note="0.45 unit to vbm, trimmed for the stage tails' higher Vds")
s.mos(hv_p, 600, 0, "vbx", "pb", "vcc", "vcc", P["pb"], 1, ng=2, note="0.54 unit to vbx, same trim")
s.mos(hv_p, 900, 0, "vref", "pb", "vcc", "vcc", P["pr"], 1, note="0.25 unit for vref")
s.mos(hv_n, 900, 300, "vref", "vref", "vss", "vss", P["rw"], 1, note="vref about 1.15 V: tuning centred near 1.2 V")
s.mos(hv_n, 300, 300, "vbm", "vbm", "vss", "vss", 10, 1, ng=2, note="unit: stage tails are six of these")
s.mos(hv_n, 600, 300, "vbx", "vbx", "vss", "vss", 10, 1, ng=2, note="unit: stage tails are six of these")
s.mos(hv_n, 300, 600, "vbm", "vref", "sr", "vss", P["win"], 1, note="a fifth of the steer reaches the diodes")
s.mos(hv_n, 150, 600, "vcc", "vref", "sr", "vss", P["wout"], 1, note="rest of the steer dumped: sets Kv")
s.mos(hv_n, 600, 600, "vbx", "vctrl", "sc", "vss", P["win"], 1, note="higher vctrl takes current from vbx")
s.mos(hv_n, 750, 600, "vcc", "vctrl", "sc", "vss", P["wout"], 1)
s.mos(hv_n, 300, 900, "sr", "vbn", "vss", "vss", P["tw"], P["tl"], note="0.08 unit: half the steered current")
s.mos(hv_n, 600, 900, "sc", "vbn", "vss", "vss", P["tw"], P["tl"], note="0.08 unit: half the steered current")
s.res(450, 750, "sc", "sr", 0.5, P["rdl"], note="40 kohm: spreads the steer over 0.8 to 1.8 V")

# Add the wire loads
s.wire(1200, 0, "vbm", "20f")
s.wire(1200, 200, "vbx", "20f")
s.wire(1200, 400, "vctrl", "10f")
s.wire(1200, 600, "vbn", "10f")
s.wire(1300, 0, "pb", "3f")
s.wire(1300, 200, "vref", "2f")
s.wire(1300, 400, "sc", "2f")
s.wire(1300, 600, "sr", "2f")

# Write the sheet
s.write(xsch.output("osc_tail"), "osc_tail: ring tail split",
        [("ipin", "vctrl"), ("ipin", "vbn"), ("opin", "vbm"), ("opin", "vbx"), ("iopin", "vcc"), ("iopin", "vss")])
