"""out_buf schematic"""

import xsch

grid = xsch.Grid()

# List ports in subcircuit order
ports = [("in_p", "ipin"), ("in_n", "ipin"), ("out_p", "opin"), ("out_n", "opin"), ("vbn", "ipin"),
         ("vcc", "iopin"), ("vss", "iopin")]

# Place followers, pair, loads and wire loads
devices = [
    grid.npn("Q1", "vcc", "in_p", "ef_p", 1, "follower, only its base loads the ring"),
    grid.npn("Q2", "vcc", "in_n", "ef_n", 1, "follower, only its base loads the ring"),
    grid.mos("M1", "hv_nmos", "ef_p", "vbn", "vss", "vss", 20, 1, 4, note="2 units, 0.2 mA"),
    grid.mos("M2", "hv_nmos", "ef_n", "vbn", "vss", "vss", 20, 1, 4, note="2 units, 0.2 mA"),
    grid.npn("Q3", "out_n", "ef_p", "tail", 2, "Nx=2 halves density and self-heating at 1.6 mA"),
    grid.npn("Q4", "out_p", "ef_n", "tail", 2, "Nx=2 halves density and self-heating at 1.6 mA"),
    grid.mos("M3", "hv_nmos", "tail", "vbn", "vss", "vss", 160, 1, 32, note="16 units, 1.6 mA"),
    grid.rppd("R1", "vcc", "out_p", 2, 1.66, "250 ohm: 400 mV, RC 42 ps into 150 fF"),
    grid.rppd("R2", "vcc", "out_n", 2, 1.66, "250 ohm: 400 mV, RC 42 ps into 150 fF"),
    grid.cpara("C1", "ef_p", "3f", "local"),
    grid.cpara("C2", "ef_n", "3f", "local"),
    grid.cpara("C3", "tail", "3f", "local"),
    grid.cpara("C4", "out_p", "15f", "route to the serializer"),
    grid.cpara("C5", "out_n", "15f", "route to the serializer"),
    grid.cpara("C6", "in_p", "5f", "from the ring"),
    grid.cpara("C7", "in_n", "5f", "from the ring"),
]

# Write the sheet
grid.write(xsch.output("out_buf"), "out_buf", ports, devices)
