"""osc_bank schematic"""

import xsch

UNIT = 1.35
SW_W = 1.3

# Place the binary-weighted banks
s = xsch.PlacedSheet()
for side, node, x0 in (("p", "p", 200), ("n", "n", 1400)):
    for k in range(4):
        m = 2 ** k
        x = x0 + 250 * k
        drain = f"s{k}{side}"
        s.cmim(x, 0, node, drain, UNIT, UNIT, m=m,
               note=f"m={m}: {UNIT}u unit, 3.0 fF, 2.1 fF switched" if k == 0 else f"m={m}: bit {k}")
        s.mos("sg13_hv_nmos", x - 20, 130, drain, f"band{k}", "vss", "vss", SW_W, 0.45, m=m,
              note=f"m={m}: {SW_W}u a unit, off 0.7 fF, Q 5 on at 3 GHz" if k == 0 else f"m={m}: bit {k}")
        s.wire(x + 80, 0, drain, f"{max(1, m // 3)}f")

# Add the wire loads
s.wire(0, 0, "p", "1f")
s.wire(0, 200, "n", "1f")
for k in range(4):
    s.wire(-100 - 100*k, 400, f"band{k}", "5f")

# Write the sheet
s.write(xsch.output("osc_bank"), "osc_bank: 4-bit band capacitors",
        [("iopin", "p"), ("iopin", "n"), ("ipin", "band3"), ("ipin", "band2"), ("ipin", "band1"), ("ipin", "band0"), ("iopin", "vss")])
