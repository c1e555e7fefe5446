"""cml2cmos schematic"""

import xsch

P = dict(conv_l=9.45, conv_units=2, cc=10, rf_l=38.6, inv_n=0.5, inv_p=1.0)

s = xsch.RowSheet('cml2cmos: divider output to 1.2 V CMOS')

# Add ports in subcircuit order
for kind, net in [('ipin', 'in_p'), ('ipin', 'in_n'), ('opin', 'out'), ('ipin', 'vbn'), ('iopin', 'vcc'),
                  ('iopin', 'vddl'), ('iopin', 'vss')]:
    s.port(kind, net)

# Place the CML pair
u = P['conv_units']
s.npn('Q1', 'cn', 'in_p', 'e', note='Nx=1 at 0.2 mA')
s.npn('Q2', 'cp', 'in_n', 'e', note='Nx=1 at 0.2 mA')
s.mos('M1', 'sg13_hv_nmos', 'e', 'vbn', 'vss', 'vss', 10 * u, 1, 2 * u, note=f'{u} units, {100 * u} uA')
s.rppd('R1', 'vcc', 'cp', 1, P['conv_l'], '2.5 kohm: 0.5 V swing, collectors above the bases')
s.rppd('R2', 'vcc', 'cn', 1, P['conv_l'], '2.5 kohm')

# Couple into self-biased inverters
s.cmim('C1', 'cn', 'an', P['cc'], P['cc'], '150 fF: blocks the 2 V level, corner near 50 MHz')
s.cmim('C2', 'cp', 'ap', P['cc'], P['cc'], '150 fF')
s.rppd('R3', 'bn', 'an', 0.5, P['rf_l'], '20 kohm feedback: input held at the trip point')
s.rppd('R4', 'bp', 'ap', 0.5, P['rf_l'], '20 kohm feedback')
s.mos('M2', 'sg13_lv_nmos', 'bn', 'an', 'vss', 'vss', P['inv_n'], 0.13, note='self-biased inverter')
s.mos('M3', 'sg13_lv_pmos', 'bn', 'an', 'vddl', 'vddl', P['inv_p'], 0.13, note='twice the nMOS for a mid trip point')
s.mos('M4', 'sg13_lv_nmos', 'bp', 'ap', 'vss', 'vss', P['inv_n'], 0.13, note='matching side')
s.mos('M5', 'sg13_lv_pmos', 'bp', 'ap', 'vddl', 'vddl', P['inv_p'], 0.13, note='matching side')

# Restore to full CMOS
s.std('sg13g2_inv_1', 'x1', dict(A='bn', Y='dn'), 'restore')
s.std('sg13g2_inv_1', 'x2', dict(A='bp', Y='dp'), 'dummy load of the matching side')
s.std('sg13g2_inv_4', 'x3', dict(A='dn', Y='out'), 'drives the counter clock')

# Add the wire loads
for k, (net, cap) in enumerate([('in_p', '10f'), ('in_n', '10f'), ('e', '3f'), ('cp', '3f'), ('cn', '3f'),
                                ('ap', '2f'), ('an', '2f'), ('bp', '2f'), ('bn', '2f'), ('dp', '1f'), ('dn', '2f'),
                                ('out', '10f'), ('vbn', '5f')]):
    s.wire(f'C{k + 3}', net, cap)

# Write the sheet
s.write(xsch.output("cml2cmos"))

