#!/usr/bin/env python3
"""Write fbnet.sch, the isolation resistor and dual feedback, from its device table."""
import sys
from pathlib import Path

PORTS = dict(out="ipin", line="opin", sense="ipin", fb="opin", vss="iopin")
POLY_WIDTH = 0.35          # narrowest res_high_po
RISO_LENGTH = 19.1         # 20 kOhm, 10x OTA rout
RF_SEGMENTS = 10           # RF/Riso = 105
RF_SEGMENT_LENGTH = 210    # straight strips, joined in metal 1
CF_UNITS = 6               # 7.7 pF, 8.0 pF extracted: RF·CF = 8.4 Riso·100 pF
CF_UNIT_SIDE = 25.2        # the MIM generator stops at 30 um

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
labels = 0


def label(x, y, net):
    global labels
    labels += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}")


def text(x, y, words):
    lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")


def resistor(name, x, y, length, plus, minus, note=None):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={POLY_WIDTH} "
                 f"L={length} model=res_high_po spiceprefix=X mult=1}}")
    label(x, y - 30, plus)
    label(x, y + 30, minus)
    label(x - 20, y, "vss")
    if note:
        text(x + 30, y - 10, note)


def mim(name, x, y, top, bottom, note=None):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} "
                 f"model=cap_mim_m3_1 W={CF_UNIT_SIDE} L={CF_UNIT_SIDE} MF=1 spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    if note:
        text(x + 30, y - 10, note)


text(-400, -260, "Typed out by fbnet.py beside this file; edit the script, not this file.")

# ports
for index, (port, pin) in enumerate(PORTS.items()):
    lines.append(f"C {{{pin}.sym}} -400 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

# isolation resistor
resistor("R1", -200, 0, RISO_LENGTH, "out", "line", "Riso 20k, 10x OTA rout")

# feedback resistor
chain = ["sense"] + [f"rf{index}" for index in range(1, RF_SEGMENTS)] + ["fb"]
for index in range(RF_SEGMENTS):
    resistor(f"R{index + 2}", 120 * index, 0, RF_SEGMENT_LENGTH, chain[index], chain[index + 1],
             "RF 2.1M, 10 x 210k" if index == 0 else None)

# feedback capacitor
for index in range(CF_UNITS):
    mim(f"C{index + 1}", 160 * index, 300, "fb", "out",
        "CF 7.7p, one column of 6 units; bottom plate on out" if index == 0 else None)

output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("fbnet.sch")
output.write_text("\n".join(lines) + "\n")
