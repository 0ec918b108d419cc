#!/usr/bin/env python3
"""Write pdctl.sch, the power-down control, from its device table."""
import sys
from pathlib import Path

# out, line, fb: switch terminals
PORTS = dict(vdd='iopin', vss='iopin', pd='ipin', itime='ipin', out='iopin', line='iopin',
             fb='iopin', en='opin', fast='opin')
AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
         'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 mult=1')
FINGERS = {'MNB': 8, 'MPB': 2}
SYMBOLS = {'nfet': 'nfet_01v8', 'nfet_lvt': 'nfet_01v8_lvt', 'pfet': 'pfet_01v8'}
NFET_PINS = dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0))
PFET_PINS = dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0))
PIN_OFFSETS = {'nfet': NFET_PINS, 'nfet_lvt': NFET_PINS, 'pfet': PFET_PINS}

# (name, kind, nets, W, L, note)
devices = []


def nfet(name, drain, gate, source, width, length, note, body='vss'):
    devices.append((name, 'nfet', dict(D=drain, G=gate, S=source, B=body), width, length, note))


def nfet_lvt(name, drain, gate, source, width, length, note, body='vss'):
    devices.append((name, 'nfet_lvt', dict(D=drain, G=gate, S=source, B=body), width, length,
                    note))


def pfet(name, drain, gate, source, width, length, note, body='vdd'):
    devices.append((name, 'pfet', dict(D=drain, G=gate, S=source, B=body), width, length, note))


def inverter(suffix, input_net, output_net, width_n, width_p, length, note):
    pfet('MPI' + suffix, output_net, input_net, 'vdd', width_p, length, note)
    nfet('MNI' + suffix, output_net, input_net, 'vss', width_n, length, note)


# bias from itime: units of W = 1.68, L = 2 (mirror error about 2%)
for index in range(1, 5):
    pfet('MPD%d' % index, 'itime', 'itime', 'vdd', '1.68', '2', 'itime diode, 4 units of 0.5 uA')
pfet('MPZ', 'z', 'itime', 'vdd', '1.68', '2', 'mirror unit, 0.5 uA')
nfet('MNZ', 'z', 'z', 'vss', '1', '4', 'sink diode, strong inversion')

# supply-good comparator: a pfet stack with Vsg = vdd against 1/4 of itime
pfet('MPC1', 'c1', 'vss', 'vdd', '1.6', '7.4', 'threshold stack, 1.42 V at tt')
pfet('MPC2', 'ch', 'vss', 'c1', '1.6', '7.4', 'threshold stack, 1.42 V at tt')
pfet('MPCH', 'x', 'vss', 'ch', '1.6', '2', 'L/7.4 of stack: 50 mV hysteresis')
pfet('MPS', 'x', 'xb', 'ch', '0.42', '0.15', 'shorts MPCH once vdd is good')
nfet('MNC', 'x', 'z', 'vss', '1', '4', 'sink 0.5 uA, copy of MNZ')
pfet('MPIX', 'xb', 'x', 'vdd', '1', '0.15', 'skewed: xb high at low vdd')
nfet('MNIX', 'xb', 'x', 'vss', '0.42', '1', 'skewed, weak')

# itime present detector
pfet('MPY1', 'ym', 'vss', 'vdd', '0.42', '8', 'reference pull-up, 0.7 uA')
pfet('MPY2', 'y', 'vss', 'ym', '0.42', '8', 'reference pull-up, stacked')
nfet('MNY', 'y', 'z', 'vss', '2', '2', 'sink 2 uA, ratio need not match')

# pd input
inverter('P1', 'pd', 'pdb', '0.42', '0.84', '0.15', 'pd input')
inverter('P2', 'pdb', 'pdi', '0.42', '0.84', '0.15', 'pd input')

# release NOR3
pfet('MPRI', 'r0', 'itime', 'vdd', '0.42', '0.5', 'release pull-up fed by itime mirror')
pfet('MPR1', 'r1', 'pdi', 'r0', '2', '0.15', 'NOR3, series pfet')
pfet('MPR2', 'r2', 'xb', 'r1', '2', '0.15', 'NOR3, series pfet')
pfet('MPR3', 'rel', 'y', 'r2', '2', '0.15', 'NOR3, series pfet')
nfet('MNR1', 'rel', 'pdi', 'vss', '0.42', '0.15', 'NOR3')
nfet('MNR2', 'rel', 'xb', 'vss', '0.42', '0.15', 'NOR3')
nfet('MNR3', 'rel', 'y', 'vss', '0.42', '0.15', 'NOR3')
pfet('MPIH', 'hold', 'rel', 'vdd', '2', '0.15', 'skewed high, power-up in hold')
nfet('MNIH', 'hold', 'rel', 'vss', '0.42', '0.5', 'skewed, weak')
inverter('E', 'hold', 'en', '1', '2', '0.15', 'en driver')

# wake one-shot
pfet('MPT1', 't1', 'itime', 'vdd', '1.68', '2', 'timing stack of 3 units, 0.17 uA')
pfet('MPT2', 't2', 'itime', 't1', '1.68', '2', 'timing stack of 3 units, 0.17 uA')
pfet('MPT3', 't', 'itime', 't2', '1.68', '2', 'timing stack of 3 units, 0.17 uA')
nfet('MNT', 't', 'hold', 'vss', '1', '0.15', 'discharge in power-down')
inverter('T', 't', 'd', '0.42', '0.42', '1', 'timing threshold, long L')
inverter('D', 'd', 'db', '0.42', '0.84', '0.15', 'switch pfet gates')
inverter('F', 'db', 'wake', '1', '2', '0.15', 'wake driver')

# reference-rising detector: a copy of itime against its own low-passed copy (RS, CS)
nfet('MNIC1', 'ic', 'z', 'n1', '1', '4', 'itime copy, 2 units of MNZ')
nfet('MNIC2', 'n1', 'z', 'vss', '1', '4', 'itime copy, 2 units of MNZ')
pfet('MPIC1', 'i1', 'ic', 'vdd', '1.68', '2', 'copy diode: keeps RS off itime')
pfet('MPIC2', 'ic', 'ic', 'i1', '1.68', '2', 'copy diode, 2-unit stack')
pfet('MPA1', 'a1', 'ic', 'vdd', '1.68', '2', 'present copy, 2-unit stack')
pfet('MPA2', 'rise', 'ic', 'a1', '1.68', '2', 'present copy, 2-unit stack')
pfet('MPL1', 'l1', 'slow', 'vdd', '1.68', '2', 'low-passed itime, 2-unit stack')
pfet('MPL2', 'sd', 'slow', 'l1', '1.68', '2', 'low-passed itime, 2-unit stack')
for index in range(1, 5):
    nfet('MNL%d' % index, 'sd', 'sd', 'vss', '1', '4', 'slow diode, 4 units')
for index in range(1, 7):
    nfet('MNS%d' % index, 'rise', 'sd', 'vss', '1', '4', 'sink 6/4 of slow: off at rest')
inverter('R', 'rise', 'riseb', '0.42', '0.42', '1', 'rising threshold, long L')

# While no itime flows the low-passed copy is parked at zero current, so a returning reference
# reads as rising from its start; a copy still half charged from before the loss would start the
# detector after the one-shot. RS then draws up to 0.2 uA, which the copy diode keeps off itime.
inverter('Y', 'y', 'yb', '0.42', '0.42', '1', 'reference present, long L')
nfet('MNQ', 's0', 'yb', 'ic', '0.42', '1', 'opens the filter while no itime')
pfet('MPQ', 'slow', 'yb', 'vdd', '0.42', '1', 'copy to zero current while no itime')

# master filter bypass: wake or still rising, never while no itime flows
# At a reference loss the bypass stays open, so vref's charge is not shared back onto vg, which
# would bring itime back for a moment and release the hold a second time.
pfet('MPO3', 'o2', 'y', 'vdd', '2', '0.15', 'AOI21, series: no itime')
pfet('MPO1', 'fast', 'db', 'o2', '2', '0.15', 'AOI21')
pfet('MPO2', 'fast', 'riseb', 'o2', '2', '0.15', 'AOI21')
nfet('MNO1', 'fast', 'db', 'o1', '1', '0.15', 'AOI21')
nfet('MNO2', 'o1', 'riseb', 'vss', '1', '0.15', 'AOI21')
nfet('MNO3', 'fast', 'y', 'vss', '1', '0.15', 'AOI21: no itime')

# switches
nfet('MNK', 'out', 'hold', 'vss', '1', '0.15', 'clamp out')
pfet('MPK', 'out', 'en', 'vss', '0.42', '0.15', 'clamp, complementary half')
nfet_lvt('MNB', 'out', 'wake', 'ob', '32', '0.15', 'bypass, Ron << Rb')
pfet('MPB', 'out', 'db', 'ob', '4', '0.15', 'bypass, complementary half')
nfet_lvt('MNF', 'out', 'wake', 'fb', '1', '0.15', 'CF short, lvt for 0.8 V at ss')
pfet('MPF', 'out', 'db', 'fb', '0.42', '0.15', 'CF short, minimum')

# passives
RESISTORS = [('RB', dict(P='ob', M='line', B='vss'), '1.41', '7',
              'Rb poly part, 2.1 kOhm: follower margin at 10 pF')]
SLOW_CHAIN = ['s0'] + ['s%d' % index for index in range(1, 20)] + ['slow']
for index in range(20):
    nets = dict(P=SLOW_CHAIN[index], M=SLOW_CHAIN[index + 1], B='vss')
    RESISTORS.append(('RS%d' % (index + 1), nets, '0.35', '250',
                      'slow copy 5 MOhm, 20 x 250 um' if index == 0 else ''))
MIMS = [('CT', 'cap_mim_m3_1', dict(c0='t', c1='vss'), '17', '17',
         'timing MIM 17x17, bottom plate on vss (2% estimate shorted)'),
        ('CX', 'cap_mim_m3_1', dict(c0='x', c1='vss'), '8', '8',
         'slows x until z settles on a fast ramp; bottom plate on vss'),
        ('CS1', 'cap_mim_m3_1', dict(c0='slow', c1='vdd'), '23.33', '23.33',
         'slow copy 19.6 pF, 98 us: holds fast through a 1 ms ramp; 3 x 3 stacked pairs, '
         'slow on the shared m4, vdd outside, as the itime diode')]
MIMS += [('CS%d' % index, 'cap_mim_m3_1', dict(c0='slow', c1='vdd'), '23.33', '23.33', '')
         for index in range(2, 10)]
MIMS += [('CS%d' % index, 'cap_mim_m3_2', dict(c0='vdd', c1='slow'), '22.83', '22.83', '')
         for index in range(10, 19)]

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
lines.append('T {Typed out by pdctl.py beside this file; edit the script, not this file.} '
             '0 -320 0 0 0.2 0.2 {}')
lines.append('T {pdctl: power-down control, supply-good hold, 2.5 us wake one-shot, '
             'out/line/fb switches} 0 -260 0 0 0.4 0.4 {}')
lines.append('T {release = NOR3(pd, vdd low, no itime), pulled up only through an itime mirror.\n'
             'vdd low: x compares a pfet stack with Vsg = vdd against 1/4 of itime '
             '(rising 1.42 V at tt, 50 mV hysteresis by shorting MPCH).\n'
             'no itime: y compares two stacked pfets with Vsg = vdd against about 1x itime.\n'
             'rise: a copy of itime against 6/4 of its 100 us low-passed copy, high while the '
             'reference current still rises.\n'
             'Modes: power-down en=0 clamp/bypass/short on, fast on unless no itime; wake (t below inverter threshold) '
             'en=1 bypass/short/fast on; normal en=1 all off, fast on while rise is high.} '
             '0 -220 0 0 0.25 0.25 {}')
for index, (port, pin) in enumerate(PORTS.items()):
    lines.append('C {%s.sym} %d -100 0 0 {name=p%d lab=%s}' % (pin, index * 120, index + 1, port))

labels = 0


def label(x, y, net):
    global labels
    labels += 1
    lines.append('C {lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}'
                 % (x, y, labels, net))


for index, (name, kind, nets, width, length, note) in enumerate(devices):
    x, y = (index % 6) * 400, 100 + (index // 6) * 200
    symbol = SYMBOLS[kind]
    lines.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nW=%s\nL=%s\nnf=%d\n%s\nmodel=%s\n'
                 'spiceprefix=X\n}'
                 % (symbol, x, y, name, width, length, FINGERS.get(name, 1), AREAS, symbol))
    for pin, (dx, dy) in PIN_OFFSETS[kind].items():
        label(x + dx, y + dy, nets[pin])
    lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 60, y + 30))

y = 100 + (len(devices) // 6 + 1) * 200
for index, (name, nets, width, length, note) in enumerate(RESISTORS):
    x = index * 200
    lines.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s\nW=%s\nL=%s\n'
                 'model=res_high_po\nspiceprefix=X\nmult=1}' % (x, y, name, width, length))
    label(x, y - 30, nets['P'])
    label(x, y + 30, nets['M'])
    label(x - 20, y, nets['B'])
    if note:
        lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 40, y))
y += 200
for index, (name, model, nets, width, length, note) in enumerate(MIMS):
    x = (index % 11) * 400
    y_row = y + 200 * (index // 11)
    lines.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s model=%s '
                 'W=%s L=%s MF=1 spiceprefix=X}' % (model, x, y_row, name, model, width, length))
    label(x, y_row - 30, nets['c0'])
    label(x, y_row + 30, nets['c1'])
    if note:
        lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 40, y_row))

output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name('pdctl.sch')
output.write_text('\n'.join(lines) + '\n')
