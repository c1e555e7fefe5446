"""tspc_div schematic"""

import xsch

s = xsch.RowSheet('tspc_div: divide-by-8, 9 or 10 counter')

# Add ports in subcircuit order
for kind, net in [('ipin', 'clk'), ('ipin', 'ratio1'), ('ipin', 'ratio0'), ('ipin', 'swallow'), ('opin', 'pulse'),
                  ('iopin', 'vddl'), ('iopin', 'vss')]:
    s.port(kind, net)
state = dict(m=1, x=1, c=1)

def flop(d, qb, tag):
    """Nine-transistor rising-edge TSPC flop, qb = not d."""
    a, x, y, b, c = (f'{n}_{tag}' for n in ('a', 'x', 'y', 'b', 'c'))
    m = state['m']
    rows = [('sg13_lv_pmos', a, d, 'vddl', 'vddl', 1.5, 'clock-low p latch'),
            ('sg13_lv_pmos', x, 'clk', a, 'vddl', 1.5, 'series with the data pMOS'),
            ('sg13_lv_nmos', x, d, 'vss', 'vss', 0.5, 'weak: pMOS pair wins'),
            ('sg13_lv_pmos', y, 'clk', 'vddl', 'vddl', 1.0, 'precharge'),
            ('sg13_lv_nmos', y, x, b, 'vss', 1.0, 'evaluate'),
            ('sg13_lv_nmos', b, 'clk', 'vss', 'vss', 1.0, 'evaluate on clock high'),
            ('sg13_lv_pmos', qb, y, 'vddl', 'vddl', 1.5, 'output stage'),
            ('sg13_lv_nmos', qb, 'clk', c, 'vss', 1.0, 'stacked pair, 1 um each'),
            ('sg13_lv_nmos', c, y, 'vss', 'vss', 1.0, 'stacked pair')]
    for model, dd, gg, ss, bb, w, note in rows:
        s.mos(f'M{m}', model, dd, gg, ss, bb, w, 0.13, note=note); m += 1
    state['m'] = m
    return [(a, '1f'), (x, '1f'), (y, '1f'), (b, '1f'), (c, '1f')]

def cell(kind, nets, note=None):
    s.std(kind, f'x{state["x"]}', nets, note); state['x'] += 1

wires = []
# swallow edge and pending flag
wires += flop('swallow', 's1b', 's1'); cell('sg13g2_inv_1', dict(A='s1b', Y='s1'), 'swallow sampled')
wires += flop('s1', 's2b', 's2')
cell('sg13g2_and2_1', dict(A='s1', B='s2b', X='edge'), 'rising swallow edge')
cell('sg13g2_or2_1', dict(A='pend', B='edge', X='skip'), 'skip one count at the next reload')
cell('sg13g2_and2_1', dict(A='skip', B='ntc', X='pend_d'), 'pending until the reload')
wires += flop('pend_d', 'pendb', 'pd'); cell('sg13g2_inv_1', dict(A='pendb', Y='pend'))
# count bits
for k in range(4):
    wires += flop(f'c{k}_d', f'c{k}b', f'c{k}'); cell('sg13g2_inv_1', dict(A=f'c{k}b', Y=f'c{k}'))
# terminal count: 7, 8 or 9
cell('sg13g2_nor2_1', dict(A='ratio1', B='ratio0', Y='m8'), 'ratio 00')
cell('sg13g2_mux2_1', dict(A0='ratio0', A1='ratio1', S='c0', X='sel'), '8 for ratio 01, 9 for ratio 10')
cell('sg13g2_and2_1', dict(A='c3', B='sel', X='t9'))
cell('sg13g2_and3_1', dict(A='c2', B='c1', C='c0', X='c210'), '7 for ratio 00')
cell('sg13g2_a21oi_1', dict(A1='c210', A2='m8', B1='t9', Y='ntc'))
cell('sg13g2_inv_1', dict(A='ntc', Y='tc'))
# next count
cell('sg13g2_mux2_1', dict(A0='c0b', A1='skip', S='tc', X='c0_d'), 'reload 0, or 1 to skip a count')
cell('sg13g2_xor2_1', dict(A='c1', B='c0', X='x1'))
cell('sg13g2_and2_1', dict(A='x1', B='ntc', X='c1_d'))
cell('sg13g2_and2_1', dict(A='c1', B='c0', X='c10'))
cell('sg13g2_xor2_1', dict(A='c2', B='c10', X='x2'))
cell('sg13g2_and2_1', dict(A='x2', B='ntc', X='c2_d'))
cell('sg13g2_xor2_1', dict(A='c3', B='c210', X='x3'))
cell('sg13g2_and2_1', dict(A='x3', B='ntc', X='c3_d'))
# output pulse
wires += flop('tc', 'pulseb', 'po'); cell('sg13g2_inv_2', dict(A='pulseb', Y='pulse'), 'one clock after the terminal count')
nets = ['s1b', 's1', 's2b', 'edge', 'skip', 'pend_d', 'pendb', 'pend', 'm8', 'sel', 't9', 'c210', 'ntc', 'tc',
        'x1', 'c10', 'x2', 'x3', 'pulseb'] + [f'c{k}{p}' for k in range(4) for p in ('', 'b', '_d')]
wires += [(n, '2f') for n in nets] + [('clk', '20f'), ('ratio1', '5f'), ('ratio0', '5f'), ('swallow', '5f'), ('pulse', '10f')]
for k, (net, cap) in enumerate(wires):
    s.wire(f'C{k + 1}', net, cap)

# Write the sheet
s.write(xsch.output("tspc_div"))
