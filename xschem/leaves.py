# Writes the leaf schematics of the rings and the array as xschem text, from the size table below
import json
import os
import sys

OUT = os.path.dirname(os.path.abspath(__file__))
SYM = {'n': 'sg13g2_pr/sg13_lv_nmos.sym', 'p': 'sg13g2_pr/sg13_lv_pmos.sym',
       'c': 'sg13g2_pr/cap_cmim.sym', 'w': 'sg13g2_pr/cap_cpara.sym'}
# pin offsets of each symbol
PINS = {'n': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
        'p': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
        'c': {'t': (0, -30), 'm': (0, 30)},
        'w': {'t': (0, -30), 'm': (0, 30)}}


CELL_PINS = {'sg13g2_a21o_1': {'A1': (-80, -40), 'A2': (-80, 0), 'B1': (-80, 40), 'X': (80, 0)}}


class Sheet:
    def __init__(self, name):
        self.name = name
        self.lines = ['v {xschem version=3.4.8RC file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.labels = 0
        self.slot = 0
        self.text(-400, -480, 'Written by xschem/leaves.py from its size table. Edit the sizes there.')

    def pins(self, kinds):
        y = -400
        for i, (kind, net) in enumerate(kinds):
            sym = {'i': 'ipin.sym', 'o': 'opin.sym', 'b': 'iopin.sym'}[kind]
            self.lines.append('C {%s} -400 %d 0 0 {name=p%d lab=%s}' % (sym, y + 20 * i, i + 1, net))

    def label(self, x, y, net):
        self.labels += 1
        flip = 1 if x < 0 else 0
        self.lines.append('C {lab_pin.sym} %g %g 0 %d {name=l%d lab=%s}' % (x, y, flip, self.labels, net))

    def dev(self, kind, name, nets, params, note=None):
        col, row = self.slot % 8, self.slot // 8
        self.slot += 1
        x, y = col * 300, row * 200
        if kind in 'np':
            attrs = 'name=%s l=%s w=%s ng=%s m=1 model=%s spiceprefix=X' % (
                name, params['l'], params['w'], params.get('ng', 1), {'n': 'sg13_lv_nmos', 'p': 'sg13_lv_pmos'}[kind])
        elif kind == 'c':
            attrs = 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, params['w'], params['l'])
        else:
            attrs = 'name=%s model=cparasitic C=%s spiceprefix=X' % (name, params['c'])
        self.lines.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, y, attrs))
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 60, y + 40))

    def cell(self, kind, name, nets, note=None):
        col, row = self.slot % 8, self.slot // 8
        self.slot += 1
        x, y = col * 300, row * 200
        self.lines.append('C {sg13g2_stdcells/%s.sym} %d %d 0 0 {name=%s VDD=vdd VSS=vss prefix=sg13g2_}' % (kind, x, y, name))
        for pin, net in nets.items():
            dx, dy = CELL_PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 60, y + 60))

    def text(self, x, y, note):
        self.lines.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (note, x, y))

    def write(self):
        with open(os.path.join(OUT, self.name + '.sch'), 'w') as f:
            f.write('\n'.join(self.lines) + '\n')


def nmos(s, name, d, g, src, w, l, note=None, ng=1):
    s.dev('n', name, {'d': d, 'g': g, 's': src, 'b': 'vss'}, {'w': w, 'l': l, 'ng': ng}, note)


def pmos(s, name, d, g, src, w, l, note=None, ng=1):
    s.dev('p', name, {'d': d, 'g': g, 's': src, 'b': 'vdd'}, {'w': w, 'l': l, 'ng': ng}, note)


def wire(s, name, net, c, note):
    s.dev('w', name, {'t': net, 'm': 'vss'}, {'c': c}, note)


# stage A
P = dict(
    a_ps_w='12u', a_ps_l='15u', a_psw_w='6u', a_psw_l='1u',
    a_nsw_w='2u', a_nsw_l='1u', a_ns_w='0.5u', a_ns_l='23u', a_ns_n=8,
    b_hp_w='4u', b_hp_l='1u', b_hn_w='0.3u', b_hn_l='20u', b_ln_w='2u', b_ln_l='1u', b_lp_w='0.3u', b_lp_l='20u',
    c_ps_w='1u', c_ps_l='1u', c_p_w='1u', c_p_l='0.5u', c_n_w='0.5u', c_n_l='0.5u', c_ns_w='0.5u', c_ns_l='4u',
    sw_w=['0.3u', '0.3u', '0.3u', '0.5u', '1u'], sw_l='0.5u', unit='11.495u')
if len(sys.argv) > 1:
    P.update(json.loads(sys.argv[1]))

s = Sheet('load_stage')
s.pins([('i', 'in'), ('i', 'run'), ('i', 'run_n'), ('o', 'out'), ('b', 'vdd'), ('b', 'vss')])
pmos(s, 'MPS', 'p1', 'vss', 'vdd', P['a_ps_w'], P['a_ps_l'], 'charging current, several times the NMOS side at ss 0.4 V, 180 um2 for matching')
pmos(s, 'MPR', 'p2', 'run_n', 'p1', P['a_psw_w'], P['a_psw_l'], 'run switch, wide so its drop stays small')
pmos(s, 'MPI', 'out', 'in', 'p2', P['a_psw_w'], P['a_psw_l'], 'input switch, wide so its drop stays small')
nmos(s, 'MNI', 'out', 'in', 'n2', P['a_nsw_w'], P['a_nsw_l'], 'input switch, W/L 2 against 0.003 of the stack')
nmos(s, 'MNR', 'n2', 'run', 'n1', P['a_nsw_w'], P['a_nsw_l'], 'run switch, same as the input switch')
n = P['a_ns_n']
for i in range(n):
    top = 'n1' if i == 0 else 'ns%d' % i
    bot = 'vss' if i == n - 1 else 'ns%d' % (i + 1)
    nmos(s, 'MNS%d' % (i + 1), top, 'vdd', bot, P['a_ns_w'], P['a_ns_l'],
         'discharge current sets the period, %d in series for 92 um2' % n if i == 0 else 'stack device %d of %d, same size' % (i + 1, n))
wire(s, 'CW1', 'out', '10f', 'loaded node wiring')
s.write()

# stage B
# Two skewed inverters set the thresholds and a kit AND-OR cell latches between them.
# No device has a drain on the rail with its source inside the cell, because such a
# follower stalled ngspice's Newton loop whenever the rail had any source impedance.
s = Sheet('schmitt')
s.pins([('i', 'in'), ('o', 'out'), ('b', 'vdd'), ('b', 'vss')])
pmos(s, 'MPH', 'high', 'in', 'vdd', P['b_hp_w'], P['b_hp_l'], 'strong side of the upper-threshold inverter')
nmos(s, 'MNH', 'high', 'in', 'vss', P['b_hn_w'], P['b_hn_l'], 'weak and long, upper threshold about n*VT*ln(skew) above centre')
pmos(s, 'MPL', 'low', 'in', 'vdd', P['b_lp_w'], P['b_lp_l'], 'weak and long, lower threshold, limits the crowbar at fast')
nmos(s, 'MNL', 'low', 'in', 'vss', P['b_ln_w'], P['b_ln_l'], 'strong side of the lower-threshold inverter')
s.cell('sg13g2_a21o_1', 'XLATCH', {'A1': 'high', 'A2': 'out', 'B1': 'low', 'X': 'out'},
       'out = high and out, or low: set below the lower threshold, cleared above the upper')
wire(s, 'CW1', 'out', '2f', 'output wiring')
s.write()

# stage C
s = Sheet('starved_inv')
s.pins([('i', 'in'), ('o', 'out'), ('b', 'vdd'), ('b', 'vss')])
pmos(s, 'MPS', 'ps', 'vss', 'vdd', P['c_ps_w'], P['c_ps_l'], 'drives the stage A gates in about 1% of a period at ss 0.4 V')
pmos(s, 'MP', 'out', 'in', 'ps', P['c_p_w'], P['c_p_l'], 'small input load on the Schmitt output')
nmos(s, 'MN', 'out', 'in', 'ns', P['c_n_w'], P['c_n_l'], 'small input load on the Schmitt output')
nmos(s, 'MNS', 'ns', 'vdd', 'vss', P['c_ns_w'], P['c_ns_l'], 'limits the crowbar current on slow input edges')
wire(s, 'CW1', 'out', '5f', 'wiring to stage A and the clock buffer')
s.write()


# capacitor array and its dummy
def switches(s, with_caps):
    """Group k has 2**k units on the node. One small NMOS grounds the group's bottom plates."""
    for k in range(5):
        units = 2 ** k
        plate = 'g%d' % k if with_caps else 'top'
        if with_caps:
            note = ('small on purpose: its gate leaks from the floating bottom plate, R*C stays under 1% of a half period at ss 0.4 V 0 C'
                    if k == 0 else 'group %d switch: %d units, R*C under 1%% of a half period at ss 0.4 V 0 C' % (k, units))
            nmos(s, 'MN%d' % k, plate, 'b%d' % k, 'vss', P['sw_w'][k], P['sw_l'], note)
            for u in range(units):
                s.dev('c', 'C%d_%d' % (k, u), {'t': 'top', 'm': plate}, {'w': P['unit'], 'l': P['unit']},
                      '0.2 pF unit, one instance each for its own mismatch draw' if k == 0 and u == 0 else None)
        else:
            note = ('half width, every terminal on the node: the junctions of one array switch drain and no leakage path'
                    if k == 0 else 'half of group %d switch, tied off like the others' % k)
            half = '%gu' % (float(P['sw_w'][k].rstrip('u')) / 2)
            nmos(s, 'MN%d' % k, 'top', 'top', 'top', half, P['sw_l'], note)


s = Sheet('cap_array')
s.pins([('b', 'top')] + [('i', 'b%d' % k) for k in (4, 3, 2, 1, 0)] + [('b', 'vss')])
for u in range(7):
    s.dev('c', 'CD%d' % u, {'t': 'top', 'm': 'vss'}, {'w': P['unit'], 'l': P['unit']},
          'Cd, 7 units' if u == 0 else None)
switches(s, True)
wire(s, 'CW1', 'top', '20f', 'wiring across the array')
s.write()

s = Sheet('cap_dummy')
s.pins([('b', 'top'), ('b', 'vss')])
switches(s, False)
wire(s, 'CW1', 'top', '20f', 'same wiring as the array')
s.write()
