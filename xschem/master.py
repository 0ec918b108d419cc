#!/usr/bin/env python3
"""Write master.sch, the cascoded diode master, from its device table."""
import sys
from pathlib import Path

KIT = "sky130_fd_pr/"
AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
         'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 mult=1')
# ibias, itime: sinks for ota and pdctl
PORTS = dict(iref="ipin", vg="opin", vref="opin", vcasc="opin", ibias="opin", itime="opin",
             fast="ipin", vss="iopin")

lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
labels = 0


def label(x, y, net, flip=False):
    global labels
    labels += 1
    rotation = "0 1" if flip else "0 0"
    lines.append(f'C {{lab_pin.sym}} {x} {y} {rotation} '
                 f'{{name=l{labels} sig_type=std_logic lab={net}}}')


def text(x, y, words):
    lines.append(f'T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}')


def transistor(name, model, x, y, width, length, fingers, drain, gate, source, body, note):
    lines.append(f'C {{{KIT}{model}.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} '
                 f'nf={fingers} {AREAS} model={model} spiceprefix=X}}')
    label(x + 20, y - 30, drain, True)
    label(x - 20, y, gate)
    label(x + 20, y + 30, source, True)
    label(x + 20, y, body, True)
    if note:
        text(x + 70, y - 50, note)


def resistor(name, x, y, width, length, plus, minus, body, note=None):
    lines.append(f'C {{{KIT}res_high_po.sym}} {x} {y} 0 0 {{name={name} W={width} L={length} '
                 f'model=res_high_po spiceprefix=X mult=1}}')
    label(x, y - 30, plus, True)
    label(x, y + 30, minus, True)
    label(x - 20, y, body)
    if note:
        text(x + 20, y + 40, note)


def mim(name, model, x, y, side, top, bottom, note=None):
    lines.append(f'C {{{KIT}{model}.sym}} {x} {y} 0 0 {{name={name} model={model} '
                 f'W={side} L={side} MF=1 spiceprefix=X}}')
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    if note:
        text(x + 20, y + 40, note)


text(-600, -420, "Typed out by master.py beside this file; edit the script, not this file.")

# ports
for index, (port, pin) in enumerate(PORTS.items()):
    lines.append(f'C {{{pin}.sym}} -600 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}')
text(-600, -380, "master: cascoded diode, 20 uA reference, filtered vref")

# cascoded diode
resistor("R0", 0, -200, 0.35, 12, "iref", "vg", "vss", "cascode bias, 0.27 V at 20 uA")
transistor("MC", "nfet_01v8", 0, -60, 20, 0.5, 4, "vg", "iref", "nm", "vss", "cascode, low Vdsat")
transistor("MM", "nfet_01v8", 0, 60, 5, 1, 1, "nm", "vg", "vss", "vss", "master, slave unit 5/1")
resistor("RL", -200, -200, 0.35, 1, "iref", "vcasc", "vss", "vcasc port link, no DC")

# ibias mirror, series stack
WIDTH_IBIAS, WIDTH_ITIME = 5.6, 5.7
transistor("MCB", "nfet_01v8", 300, -60, 5, 0.5, 1, "ibias", "vcasc", "nb", "vss",
           "cascode, 1/4 of MC")
stack = ["nb", "b1", "b2", "b3", "vss"]
notes = ["ibias 5 uA: 4 in series", "W 5.6 trims DIBL", "", ""]
for index in range(4):
    transistor(f"MB{index + 1}", "nfet_01v8", 300, 60 + 100 * index, WIDTH_IBIAS, 1, 1,
               stack[index], "vg", stack[index + 1], "vss", notes[index])

# itime mirror, series stack
transistor("MCT", "nfet_01v8", 600, -60, 1.7, 0.35, 1, "itime", "vcasc", "nt", "vss",
           "cascode, short: margin at sf_cold")
stack = ["nt"] + [f"t{index}" for index in range(1, 10)] + ["vss"]
notes = ["itime 2 uA: 10 in series", "never gated"] + [""] * 8
for index in range(10):
    transistor(f"MT{index + 1}", "nfet_01v8", 600 + 300 * (index // 5), 60 + 100 * (index % 5),
               WIDTH_ITIME, 1, 1, stack[index], "vg", stack[index + 1], "vss", notes[index])

# reference filter
# RF as 32 x 62.5 um, the 8 x 250 um length folded: 32 end contacts add 0.6 %
RF_SEGMENTS, RF_LENGTH = 32, 62.5
chain = ["vg"] + [f"f{index}" for index in range(1, RF_SEGMENTS)] + ["vref"]
for index in range(RF_SEGMENTS):
    resistor(f"RF{index + 1}", 100 + 120 * (index % 8), 700 + 140 * (index // 8), 0.35, RF_LENGTH,
             chain[index], chain[index + 1], "vss")
text(100, 1260, "filter 2.0 MOhm, 2000 um: 3 kHz with C1")
# C1 in 8 stacked pairs: m3-m4 under m4-m5, vref on the shared m4, vss outside;
# the MIM generator stops at 30 um. tt, both kinds: 2.00 fF/um2, 0.19 fF/um, 25 nm shrink:
# 28.375^2 x 2.00 + 4 x 28.375 x 0.19 = 1631.8 fF a unit, x 16 = 26.1 pF
C1_UNIT_SIDE = 28.4
for index in range(16):
    lower = index < 8
    mim(f"C1{chr(ord('A') + index)}", "cap_mim_m3_1" if lower else "cap_mim_m3_2",
        1100 + 80 * (index % 4), 700 + 120 * (index // 4), C1_UNIT_SIDE,
        "vref" if lower else "vss", "vss" if lower else "vref",
        "26 pF: filter R noise 7.3 nV at 100 kHz, 110 C" if index == 0 else None)
transistor("MSW", "nfet_01v8_lvt", 1500, 700, 4, 0.15, 2, "vref", "fast", "vg", "vss",
           "fast bypass, lvt for 1.62 V gate")
text(1570, 760, "vref on the shared drain: 5 pA at 110 C")

output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("master.sch")
output.write_text("\n".join(lines) + "\n")
