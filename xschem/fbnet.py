#!/usr/bin/env python3
"""Write fbnet.sch, the isolation resistor and dual feedback, from its device table."""
import sys
from pathlib import Path

PORTS = ["out", "line", "sense", "fb", "vss"]
POLY_WIDTH = 0.35
RISO_LENGTH = 19.1
RF_SEGMENTS = 10
RF_SEGMENT_LENGTH = 210
CF_UNITS = 4
CF_UNIT_SIDE = 31.5
BOTTOM_PLATE = "160f"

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
for index, port in enumerate(PORTS):
    lines.append(f"C {{iopin.sym}} -400 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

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
        "CF 8p, 2x2 units; bottom plate on out" if index == 0 else None)

# bottom plate estimate
lines.append(f"C {{capa.sym}} 700 300 0 0 {{name=C{CF_UNITS + 1} m=1 value={BOTTOM_PLATE}}}")
label(700, 270, "out")
label(700, 330, "vss")
text(730, 290, "est. bottom plate, 2% of CF")

output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("fbnet.sch")
output.write_text("\n".join(lines) + "\n")
