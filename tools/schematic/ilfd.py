"""ilfd schematic"""

import xsch

P = dict(rail_l=2.72, cfix=4.5, inj_w=20, inj_ng=2, inj_l=0.45, buf_w=20, rb=1500)


def r_len(ohm, w):
    return max(0.5, (ohm - 70.0 / w) / 257.2 * w)


s = xsch.RowSheet('ilfd: divide-by-3 injection-locked CML ring')
# Add ports in subcircuit order
for kind, net in [('ipin', 'inj'), ('ipin', 'vbm'), ('ipin', 'vbx'), ('opin', 'out_p'), ('opin', 'out_n'),
                  ('iopin', 'n1p'), ('iopin', 'n1n'), ('iopin', 'n2p'), ('iopin', 'n2n'), ('iopin', 'n3p'),
                  ('iopin', 'n3n'), ('iopin', 'vcc'), ('iopin', 'vss')]:
    s.port(kind, net)
s.rppd('R1', 'vcc', 'rail', 2, P['rail_l'], '385 ohm: 2.3 mA drops the rail to 1.6 V, injectors near threshold at the injection peak')
s.cmim('C1', 'rail', 'vss', 25, 25, '0.95 pF: holds the rail, which carries a constant current')

# Build the three stages
inputs = {1: ('n3n', 'n3p'), 2: ('n1p', 'n1n'), 3: ('n2p', 'n2n')}
q = 1; m = 1; r = 2; c = 2
for k in (1, 2, 3):
    ip, inn = inputs[k]; op, on = f'n{k}p', f'n{k}n'
    em, ex = f'em{k}', f'ex{k}'
    for node, base in ((ip, f'b{k}a'), (inn, f'b{k}b'), (op, f'b{k}c'), (on, f'b{k}d')):
        s.rppd(f'R{r}', node, base, 1, round(r_len(P['rb'], 1), 2),
               '1.5 kohm: input delay scaled with the caps for the fast bands'); r += 1
    ba, bb, bc, bd = f'b{k}a', f'b{k}b', f'b{k}c', f'b{k}d'
    s.npn(f'Q{q}', on, ba, em, note='Nx=1 as in the ring stage'); q += 1
    s.npn(f'Q{q}', op, bb, em, note='switching pair'); q += 1
    s.npn(f'Q{q}', on, bc, ex, note='cross-coupled pair'); q += 1
    s.npn(f'Q{q}', op, bd, ex, note='cross-coupled pair'); q += 1
    s.npn(f'Q{q}', on, 'rail', 'rail', note='dummy collector as in the ring stage'); q += 1
    s.npn(f'Q{q}', op, 'rail', 'rail', note='dummy collector'); q += 1
    s.mos(f'M{m}', 'sg13_hv_nmos', em, 'vbm', 'vss', 'vss', 60, 1, 12, note='the ring tail: whole stage current'); m += 1
    s.mos(f'M{m}', 'sg13_hv_nmos', ex, 'vbx', 'vss', 'vss', 60, 1, 12, note='the ring tail: whole stage current'); m += 1
    s.rppd(f'R{r}', 'rail', op, 1, 1.66, 'the ring load, 500 ohm'); r += 1
    s.rppd(f'R{r}', 'rail', on, 1, 1.66, 'the ring load, 500 ohm'); r += 1
    s.cmim(f'C{c}', op, 'vss', P['cfix'], P['cfix'], '31 fF: with the three banks, three times the ring node'); c += 1
    s.cmim(f'C{c}', on, 'vss', P['cfix'], P['cfix'], '31 fF: with the three banks, three times the ring node'); c += 1
# symmetrical injection
for a, b in (('n1p', 'n2n'), ('n2n', 'n3p'), ('n3p', 'n1p')):
    s.mos(f'M{m}', 'sg13_hv_nmos', a, 'inj', b, 'vss', P['inj_w'], P['inj_l'], P['inj_ng'],
          note='20/0.45: lock range against free-running shift'); m += 1
# output buffer
bl = r_len(1500, 1)
s.npn(f'Q{q}', 'out_n', 'n3p', 'eb', note='output buffer'); q += 1
s.npn(f'Q{q}', 'out_p', 'n3n', 'eb', note='output buffer'); q += 1
bw = P['buf_w']
s.mos(f'M{m}', 'sg13_hv_nmos', 'eb', 'vbm', 'vss', 'vss', bw, 1, bw // 5, note='a third of the stage tails'); m += 1
s.mos(f'M{m}', 'sg13_hv_nmos', 'eb', 'vbx', 'vss', 'vss', bw, 1, bw // 5, note='a third of the stage tails'); m += 1
s.rppd(f'R{r}', 'rail', 'out_p', 1, round(bl, 2), '1.5 kohm at a third of the current: the stage swing'); r += 1
s.rppd(f'R{r}', 'rail', 'out_n', 1, round(bl, 2), '1.5 kohm'); r += 1

# Add the wire loads
wires = [(f'b{k}{x}', '1f') for k in (1, 2, 3) for x in 'abcd']
for net, cap in wires + [('inj', '20f'), ('vbm', '20f'), ('vbx', '20f'), ('rail', '5f'), ('out_p', '10f'), ('out_n', '10f'),
                 ('eb', '3f')] + [(f'n{k}{p}', '10f') for k in (1, 2, 3) for p in 'pn'] + \
                [(f'{e}{k}', '3f') for k in (1, 2, 3) for e in ('em', 'ex')]:
    s.wire(f'C{c}', net, cap); c += 1

# Write the sheet
s.write(xsch.output("ilfd"))

