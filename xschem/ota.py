#!/usr/bin/env python3
"""Write ota.sch, the two-stage Miller OTA, from its device table."""
import sys
from pathlib import Path

# sizes as (W, L) in um, and the drawn finger counts
PAIR = (150, 0.5)            # common-centroid quad
PAIR_FINGERS = 20            # a slot of 10 in each row
LOAD = (100, 1)
LOAD_FINGERS = 8             # four units of 2
DEGENERATION = (1.41, 10)    # res_high_po
SECOND_STAGE = (75, 0.75)
SECOND_STAGE_UNITS = 4
SECOND_STAGE_FINGERS = 6
NFET_UNIT = (30, 1)          # diode 1, tail 4, sink 8
PFET_UNIT = (40, 1)          # diode 1, mirror 2; wide for the ibias cascode
UNIT_FINGERS = 4             # both units
MILLER = (23.5, 23.5)        # 2 x 2 units, the area of one 47 x 47
MILLER_UNITS = 4
ZERO = (1.41, 10)
SWITCH = (1, 0.15)

PORTS = dict(vdd="iopin", vss="iopin", inp="ipin", inn="ipin", out="opin", ibias="ipin",
             en="ipin")
AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
         'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
         'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0 mult=1')

lines = ["v {xschem version=3.4.5 file_version=1.2}",
         "G {}", "K {}", "V {}", "S {}", "E {}"]
labels = 0


def label(x, y, net, right):
    global labels
    labels += 1
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                 f"{{name=l{labels} sig_type=std_logic lab={net}}}")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def transistor(name, model, x, y, drain, gate, source, body, size, note, fingers=1):
    width, length = size
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={width}\n"
                 f"L={length}\nnf={fingers}\n{AREAS}\nmodel={model}\nspiceprefix=X\n}}")
    if model.startswith("pfet"):
        label(x + 20, y - 30, source, True)
        label(x + 20, y + 30, drain, True)
    else:
        label(x + 20, y - 30, drain, True)
        label(x + 20, y + 30, source, True)
    label(x - 20, y, gate, False)
    label(x + 20, y, body, True)
    text(x + 90, y - 20, note)


def resistor(name, x, y, plus, minus, body, size, note):
    width, length = size
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                 f"{{name={name}\nW={width}\nL={length}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
    label(x, y - 30, plus, True)
    label(x, y + 30, minus, True)
    label(x - 20, y, body, False)
    text(x + 90, y - 20, note)


def mim(name, x, y, top, bottom, size, note):
    width, length = size
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                 f"{{name={name} model=cap_mim_m3_1 W={width} L={length} MF=1 spiceprefix=X}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    text(x + 90, y - 20, note)


def column(index):
    return 420 * index


def row(index):
    return 200 * index


text(-400, -740, "Typed out by ota.py beside this file; edit the script, not this file.")

# ports
for index, (port, pin) in enumerate(PORTS.items()):
    lines.append(f"C {{{pin}.sym}} -400 {-600 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
text(-400, -700, "ota: two-stage Miller OTA, nfet lvt input, degenerated pfet load, en high = on")

# bias
transistor("MPB", "pfet_01v8", column(0), row(0), "ibias", "pb", "vdd", "vdd", PFET_UNIT,
           "ibias diode, 5 uA", UNIT_FINGERS)
transistor("MPM1", "pfet_01v8", column(0), row(1), "nb", "pb", "vdd", "vdd", PFET_UNIT,
           "x2 mirror, 10 uA", UNIT_FINGERS)
transistor("MPM2", "pfet_01v8", column(0), row(2), "nb", "pb", "vdd", "vdd", PFET_UNIT,
           "x2 mirror, 10 uA", UNIT_FINGERS)
transistor("MNB", "nfet_01v8", column(0), row(3), "nb", "nb", "vss", "vss", NFET_UNIT,
           "nfet diode, 10 uA unit", UNIT_FINGERS)

# tail
for index in range(4):
    transistor(f"MT{index + 1}", "nfet_01v8", column(1), row(4 + index), "tail", "nb", "vss",
               "vss", NFET_UNIT, "tail 4 units, 38 uA at Vds 0.3 V", UNIT_FINGERS)

# input pair
halves = [("M1A", "n1", "inp"), ("M2A", "nd", "inn"), ("M2B", "nd", "inn"), ("M1B", "n1", "inp")]
for index, (name, drain, gate) in enumerate(halves):
    transistor(name, "nfet_01v8_lvt", column(1), row(index), drain, gate, "tail", "vss", PAIR,
               "pair half, 75 um2, gm/Id 25", PAIR_FINGERS)

# load mirror
transistor("M3", "pfet_01v8", column(2), row(0), "nd", "nd", "s3", "vdd", LOAD,
           "load 100 um2, low Vsg, n1 headroom", LOAD_FINGERS)
transistor("M4", "pfet_01v8", column(2), row(1), "n1", "nd", "s4", "vdd", LOAD,
           "load 100 um2, low Vsg, n1 headroom", LOAD_FINGERS)
resistor("RD3", column(2), row(2) + 40, "vdd", "s3", "vdd", DEGENERATION,
         "2.6 kOhm, Gm = 0.3 x gm1")
resistor("RD4", column(2), row(3) + 80, "vdd", "s4", "vdd", DEGENERATION,
         "2.6 kOhm, Gm = 0.3 x gm1")

# second stage
for index in range(SECOND_STAGE_UNITS):
    unit = chr(65 + index)
    transistor(f"M6{unit}", "pfet_01v8", column(3), row(2 * index), "out", "n1",
               f"s6{unit.lower()}", "vdd", SECOND_STAGE,
               "unit = load W/L, 20 uA, L 0.75 nulls offset", SECOND_STAGE_FINGERS)
    resistor(f"RD6{unit}", column(3), row(2 * index + 1), "vdd", f"s6{unit.lower()}", "vdd",
             DEGENERATION, "= load RD, matched unit")
for index in range(8):
    transistor(f"M7{chr(65 + index)}", "nfet_01v8", column(4), row(3 + index), "out", "nb",
               "vss", "vss", NFET_UNIT, "sink 8 units, 80 uA", UNIT_FINGERS)

# compensation
resistor("RZ", column(4), row(0), "n1", "cz", "vss", ZERO,
         "2.5 kOhm > 1/Gm6 1.6 kOhm, LHP zero")
for index in range(MILLER_UNITS):
    mim(f"CC{index + 1}", column(4), row(1) + 40 + 160 * index, "cz", "out", MILLER,
        "Cc 4.4 pF, 13 MHz crossover" if index == 0 else "Cc unit")

# power-down
transistor("MSU", "pfet_01v8", column(5), row(0), "pb", "en", "vdd", "vdd", SWITCH,
           "off: pb to vdd")
transistor("MSN", "nfet_01v8", column(5), row(1), "ibias", "en", "pb", "vss", SWITCH,
           "diode link, open when off")
transistor("MSP", "pfet_01v8", column(5), row(2), "pb", "enb", "ibias", "vdd", SWITCH,
           "diode link, open when off")
transistor("MSD", "nfet_01v8", column(5), row(3), "nb", "enb", "vss", "vss", SWITCH,
           "off: nb to vss")
transistor("MSO", "pfet_01v8", column(5), row(4), "n1", "en", "vdd", "vdd", SWITCH,
           "off: stage 2 gate to vdd")
transistor("MIP", "pfet_01v8", column(5), row(5), "enb", "en", "vdd", "vdd", SWITCH,
           "en inverter")
transistor("MIN", "nfet_01v8", column(5), row(6), "enb", "en", "vss", "vss", SWITCH,
           "en inverter")

output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("ota.sch")
output.write_text("\n".join(lines) + "\n")
