"""tap_buf schematic"""

import xsch

P = dict(inj_w=20, inj_ng=2, inj_l=0.45, tap_l=1.66)

s = xsch.RowSheet('tap_buf: ring phase to the injectors and select flops')

# Add ports in subcircuit order
for kind, net in [('ipin', 'in_p'), ('ipin', 'in_n'), ('opin', 'out_p'), ('opin', 'out_n'), ('ipin', 'vbn'),
                  ('iopin', 'vcc'), ('iopin', 'vss')]:
    s.port(kind, net)

# Place the pair, tail and loads
s.npn('Q1', 'out_n', 'in_p', 'e', note='Nx=1 at 0.6 mA')
s.npn('Q2', 'out_p', 'in_n', 'e', note='Nx=1 at 0.6 mA')
s.mos('M1', 'sg13_hv_nmos', 'e', 'vbn', 'vss', 'vss', 60, 1, 12, note='six units, 0.6 mA')
s.rppd('R1', 'vcc', 'out_p', 1, P['tap_l'], '500 ohm: CML1 from vcc, 300 mV')
s.rppd('R2', 'vcc', 'out_n', 1, P['tap_l'], '500 ohm')

# Add dummy injector gates
# Keep these sized as the ilfd injectors, which they stand in for.
for k in (2, 3, 4):
    s.mos(f'M{k}', 'sg13_hv_nmos', 'e', 'out_n', 'e', 'vss', P['inj_w'], P['inj_l'], P['inj_ng'],
          note='dummy injector gate, channel near the divider level')

# Add the wire loads
for k, (net, cap) in enumerate([('in_p', '5f'), ('in_n', '5f'), ('out_p', '20f'), ('out_n', '20f'), ('e', '3f'),
                                ('vbn', '5f')]):
    s.wire(f'C{k + 1}', net, cap)

# Write the sheet
s.write(xsch.output("tap_buf"))
