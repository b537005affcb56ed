#!/usr/bin/env python3
"""Writes cells/ludra_clkgen.spice; delay settings as NAME=VALUE arguments."""
import sys
from pathlib import Path
P = dict(cap_early=2.2, lp_early=2, cap_gap=2.85, lp_gap=4)
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = float(v)

ports = ("clk en test dec decb phi1 phi1b phi2 phi2b s1t t1t s1b s1bb r1b r1bb s1in s1inb s1tp s1tpb "
         "s1tn s1tnb s1tq t1tq s1bq s1bqb r1bq r1bqb s2t t2t s2b s2bb r2b r2bb pre preb tact cclk vdd vss").split()
lines = []
nets = {}
def net(n, c=1.0):
    if n in ports: return
    nets[n] = max(nets.get(n, 0), c)
def fmt(v):
    return ('%.3f' % v).rstrip('0').rstrip('.')
def dev(name, d, g, s, kind, w, l, why):
    b = 'vdd' if kind[0] == 'p' else 'vss'
    model = 'sky130_fd_pr__%sfet_01v8' % kind[0]
    lines.append('x%s %s %s %s %s %s w=%s l=%s ad=%s as=%s pd=%s ps=%s ; %s' % (
        name, d, g, s, b, model, fmt(w), fmt(l), fmt(w*0.29), fmt(w*0.29), fmt(2*(w+0.29)), fmt(2*(w+0.29)), why))
    for n in (d, g, s): net(n)
def com(t):
    lines.append(''); lines.append('* ' + t)

LN = 0.15; LP = 0.25
def inv(name, o, i, wn=0.42, wp=0.84, why='logic minimum'):
    dev(name+'n', o, i, 'vss', 'n', wn, LN, why)
    dev(name+'p', o, i, 'vdd', 'p', wp, LP, why if why != 'logic minimum' else 'L 0.25 for power-down leakage')
def nand(name, o, ins, wn=0.84, wp=0.84, why='series pull-down doubled'):
    s = o
    for k, i in enumerate(ins):
        d = s; s = 'vss' if k == len(ins)-1 else '%s_%d' % (name, k)
        dev('%sn%d' % (name, k+1), d, i, s, 'n', wn, LN, why)
        dev('%sp%d' % (name, k+1), o, i, 'vdd', 'p', wp, LP, 'L 0.25 for power-down leakage')
def nor(name, o, ins, wn=0.42, wp=None, why=None):
    wp = wp or 0.84*len(ins)
    why = why or 'series pull-up widened %dx' % len(ins)
    s = 'vdd'
    for k, i in enumerate(ins):
        d = o if k == len(ins)-1 else '%s_%d' % (name, k)
        dev('%sp%d' % (name, k+1), d, i, s, 'p', wp, LP, why)
        s = d
        dev('%sn%d' % (name, k+1), o, i, 'vss', 'n', wn, LN, 'logic minimum')
def tg(name, a, b, gn, gp):
    dev(name+'n', a, gn, b, 'n', 0.42, LN, 'latch transfer gate')
    dev(name+'p', a, gp, b, 'p', 0.42, LP, 'latch transfer gate')
def dff(name, d, q, rn, r):
    # positive edge, master transparent while ffck is low, reset clears q
    tg(name+'t1', d, name+'_m', 'ffckb', 'ffck')
    nand(name+'nd', name+'_mb', [name+'_m', rn], wn=0.42, why='master, reset forces 1')
    inv(name+'i1', name+'_mf', name+'_mb', wn=0.42, wp=0.42, why='weak keeper')
    tg(name+'t2', name+'_mf', name+'_m', 'ffck', 'ffckb')
    tg(name+'t3', name+'_mb', name+'_s', 'ffck', 'ffckb')
    nor(name+'nr', q, [name+'_s', r], why='slave, reset forces 0')
    inv(name+'i2', name+'_sf', q, wn=0.42, wp=0.42, why='weak keeper')
    tg(name+'t4', name+'_sf', name+'_s', 'ffckb', 'ffck')
def slow(name, o, i, c, lp, why):
    # non-inverting delay: long pmos charges a MIM load, so only the falling input edge is delayed
    x = name + '_x'
    dev(name+'n', x, i, 'vss', 'n', 1.0, LN, 'fast reset of the delay node')
    dev(name+'p', x, i, 'vdd', 'p', 0.42, lp, why)
    w = c
    lines.append('xc%s %s vss sky130_fd_pr__cap_mim_m3_1 w=%s l=%s ; %s' % (name, x, fmt(w), fmt(w), 'delay load, %.0f fF' % (2*(w+0.15)**2)))
    net(x, 2)
    inv(name+'o', o, x, wn=0.42, wp=0.84, why='squares up the slow ramp')
def drv(name, o, h):
    inv(name, o, h, wn=1.5, wp=3.5, why='200 fF in under 2 ns')
def pair(name, o, ob, h):
    drv(name+'d', o, h)
    inv(name+'c', name+'_c', h, why='complement tap')
    drv(name+'e', ob, name+'_c')

lines.append('.subckt ludra_clkgen ' + ' '.join(ports))

com('enable gating, nothing toggles past here in power-down')
nand('gck', 'ckn', ['clk', 'en'], why='gates clk with en')
inv('ick', 'ck', 'ckn', wn=0.84, wp=1.68, why='drives the phase latch and the flop clock')
inv('ifb', 'ffckb', 'ck', wn=0.84, wp=1.68, why='fanout of seven flops')
inv('iff', 'ffck', 'ffckb', wn=0.84, wp=1.68, why='fanout of seven flops')
inv('ien', 'enb', 'en')

com('non-overlapping phase latch')
nor('np1', 'p1c', ['ckn', 'fb2'])
nor('np2', 'p2c', ['ck', 'fb1', 'enb'])
lines.append('* fb1 and fb2 are taken at the phi outputs, so the gap covers the drivers')
slow('dg1', 'fb1', 'phi1', P['cap_gap'], P['lp_gap'], 'L %g sets the non-overlap' % P['lp_gap'])
slow('dg2', 'fb2', 'phi2', P['cap_gap'], P['lp_gap'], 'L %g sets the non-overlap' % P['lp_gap'])

com('early and late phases')
lines.append('* The late phase falls one early delay after the early phase. The early phase goes through a NOR with a grounded input so both rise together.')
slow('de1', 'p1d', 'p1c', P['cap_early'], P['lp_early'], 'L %g sets the early lead' % P['lp_early'])
slow('de2', 'p2d', 'p2c', P['cap_early'], P['lp_early'], 'L %g sets the early lead' % P['lp_early'])
nor('nl1', 'p1lb', ['p1c', 'p1d'])
nor('nl2', 'p2lb', ['p2c', 'p2d'])
nor('ne1', 'p1eb', ['p1c', 'vss'])
nor('ne2', 'p2eb', ['p2c', 'vss'])
inv('bp1', 'p1', 'p1lb', wn=0.84, wp=1.68, why='fanout of seven gates')
inv('bp1b', 'p1b', 'p1', wn=0.42, wp=0.84)
inv('bp2', 'p2', 'p2lb', wn=0.84, wp=1.68, why='fanout of five gates')
inv('bp2b', 'p2b', 'p2', wn=0.42, wp=0.84)
inv('be1', 'p1e', 'p1eb', wn=0.84, wp=1.68, why='fanout of three gates')
inv('be2', 'p2e', 'p2eb', wn=0.84, wp=1.68, why='fanout of three gates')

com('ready chain, cleared while en is low')
dff('fr1', 'en', 'rd1', 'en', 'enb')
dff('fr2', 'rd1', 'rd2', 'en', 'enb')
dff('fr3', 'rd2', 'rd3', 'en', 'enb')
dff('fr4', 'rd3', 'ready', 'en', 'enb')

com('test synchroniser, also cleared while en is low')
dff('ft1', 'test', 'tm', 'en', 'enb')
dff('ft2', 'tm', 'ts', 'en', 'enb')
dff('ft3', 'ts', 'tsd', 'en', 'enb')

com('test edge and precharge')
nand('xa', 'xo0', ['ts', 'tsd'])
nand('xb', 'xo1', ['ts', 'xo0'])
nand('xc', 'xo2', ['tsd', 'xo0'])
nand('xd', 'tedge', ['xo1', 'xo2'])
inv('ixn', 'tedgeb', 'tedge')
nand('npre', 'prex', ['ready', 'tedgeb'])
inv('bpr1', 'prebi', 'prex', wn=0.84, wp=1.68, why='fanout of eight gates')
inv('bpr2', 'prei', 'prebi', wn=0.84, wp=1.68, why='fanout of seven gates')
inv('bts1', 'tsb', 'ts')
inv('bts2', 'tsi', 'tsb')
lines.append('* tact is ts and tsd and ready, which equals ts and not pre but cannot glitch at test entry')
nand('nta', 'tactb', ['ts', 'tsd', 'ready'])
inv('bta', 'tacti', 'tactb', wn=0.42, wp=0.84)

com('phase outputs')
drv('ophi1', 'phi1', 'p1b')
inv('ophi1c', 'ophi1_c', 'p1b', why='complement tap')
drv('ophi1e', 'phi1b', 'ophi1_c')
drv('ophi2', 'phi2', 'p2b')
inv('ophi2c', 'ophi2_c', 'p2b', why='complement tap')
drv('ophi2e', 'phi2b', 'ophi2_c')

com('integrator 1 switches')
nor('gs1t', 'h_s1t', ['p1e', 'prei']); drv('os1t', 's1t', 'h_s1t')
nand('gt1t', 'h_t1t', ['p2e', 'prebi']); drv('ot1t', 't1t', 'h_t1t')
nand('gs1b', 'h_s1b', ['p1', 'prebi']); pair('os1b', 's1b', 's1bb', 'h_s1b')
nor('gr1b', 'h_r1b', ['p2', 'prei']); pair('or1b', 'r1b', 'r1bb', 'h_r1b')
nand('gs1in', 'h_s1in', ['p1', 'tsb', 'prebi'], wn=1.26, why='three in series'); pair('os1in', 's1in', 's1inb', 'h_s1in')
nand('gs1tp', 'h_s1tp', ['p1', 'tacti', 'dec'], wn=1.26, why='three in series'); pair('os1tp', 's1tp', 's1tpb', 'h_s1tp')
nand('gs1tn', 'h_s1tn', ['p1', 'tacti', 'decb'], wn=1.26, why='three in series'); pair('os1tn', 's1tn', 's1tnb', 'h_s1tn')

com('integrator 1 damping switches')
nor('gs1tq', 'h_s1tq', ['p1e', 'prei', 'tsi']); drv('os1tq', 's1tq', 'h_s1tq')
nand('gt1tq', 'h_t1tq', ['p2e', 'prebi', 'tsb'], wn=1.26, why='three in series'); drv('ot1tq', 't1tq', 'h_t1tq')
nand('gs1bq', 'h_s1bq', ['p1', 'prebi', 'tsb'], wn=1.26, why='three in series'); pair('os1bq', 's1bq', 's1bqb', 'h_s1bq')
nor('gr1bq', 'h_r1bq', ['p2', 'prei', 'tsi']); pair('or1bq', 'r1bq', 'r1bqb', 'h_r1bq')

com('integrator 2 switches')
nor('gs2t', 'h_s2t', ['p2e', 'prei']); drv('os2t', 's2t', 'h_s2t')
nand('gt2t', 'h_t2t', ['p1e', 'prebi']); drv('ot2t', 't2t', 'h_t2t')
nand('gs2b', 'h_s2b', ['p2', 'prebi']); pair('os2b', 's2b', 's2bb', 'h_s2b')
nor('gr2b', 'h_r2b', ['p1', 'prei']); pair('or2b', 'r2b', 'r2bb', 'h_r2b')

com('precharge, test and strobe')
drv('opre', 'pre', 'prebi')
inv('oprec', 'opre_c', 'prebi', why='complement tap')
drv('opree', 'preb', 'opre_c')
drv('otact', 'tact', 'tactb')
lines.append('* The strobe is enabled in the first phi2 after tact rises, so the first phi1 of a test')
lines.append('* uses the preset decision, and cleared at once when tact falls: sen = tact and (sex or sen).')
lines.append('* sex is p2 while ck is low: the late p2 outlasts the rise of ck, tact rises after it.')
nor('nse0', 'sex', ['p2b', 'ck'])
nor('nse1', 'sea', ['sex', 'sen'])
nor('nse2', 'sen', ['sea', 'tactb'])
nand('gcclk', 'h_cclk', ['p2b', 'sen']); drv('occlk', 'cclk', 'h_cclk')

com('estimated wire load')
big = {'p1': 4, 'p2': 3, 'p1e': 2, 'p2e': 2, 'prei': 4, 'prebi': 4, 'ffck': 5, 'ffckb': 5, 'ck': 2, 'ckn': 2, 'en': 2, 'enb': 4, 'tsi': 2, 'tsb': 2, 'tacti': 2}
for n in nets:
    if n in ('vdd', 'vss'): continue
    c = big.get(n, nets[n])
    lines.append('cw_%s %s vss %sf ; estimated wire load' % (n, n, fmt(c)))
lines.append('.ends ludra_clkgen')
target = Path(__file__).resolve().parents[1] / 'cells' / 'ludra_clkgen.spice'
target.write_text('* generated by tools/gen_clkgen.py\n' + '\n'.join(lines) + '\n')
print(len([l for l in lines if l.startswith('x')]), 'devices', len(nets), 'nets')
