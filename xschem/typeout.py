#!/usr/bin/env python3
"""Types out a leaf schematic from its device table: python3 xschem/typeout.py xschem/tables/NAME.txt > xschem/NAME.sch

A table line is a port (port in|out|io NAME), a MOS (NAME nmos|pmos W L NG D G S B | reason) or a
resistor (NAME rhigh|rppd W L P M BODY | reason). Every pin gets a label, so the sheet has no wires.
"""

import sys

PORTS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}
HEADER = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def read(path):
    ports, devices = [], []
    for number, raw in enumerate(open(path), start=1):
        body, _, reason = raw.rstrip("\n").partition("|")
        fields = body.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "port" and len(fields) == 3 and fields[1] in PORTS:
            ports.append((fields[1], fields[2]))
        elif len(fields) == 9 and fields[1] in ("nmos", "pmos") or len(fields) == 7 and fields[1] in ("rhigh", "rppd"):
            devices.append((fields, reason.strip()))
        else:
            raise SystemExit(f"{path}:{number}: not a port, MOS or resistor line")
    if not ports or not devices:
        raise SystemExit(f"{path}: a leaf needs ports and devices")
    return ports, devices


def sheet(ports, devices):
    lines = list(HEADER)
    for index, (direction, name) in enumerate(ports):
        lines.append(f"C {{{PORTS[direction]}}} -200 {40 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    labels = 0
    for index, (fields, reason) in enumerate(devices):
        x, y = 200 + index % 6 * 300, 100 + index // 6 * 200
        name, kind = fields[0], fields[1]
        if kind in ("nmos", "pmos"):
            width, length, fingers, drain, gate, source, bulk = fields[2:]
            model = f"sg13_lv_{kind}"
            lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={length} w={width} ng={fingers} "
                         f"m=1 model={model} spiceprefix=X}}")
            top, bottom = (drain, source) if kind == "nmos" else (source, drain)
            pins = [(top, 20, -30), (gate, -20, 0), (bottom, 20, 30), (bulk, 20, 0)]
        else:
            width, length, plus, minus, body = fields[2:]
            lines.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} w={width} l={length} model={kind} "
                         f"body={body} spiceprefix=X b=0 m=1}}")
            pins = [(plus, 0, -30), (minus, 0, 30)]
        for net, dx, dy in pins:
            labels += 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{labels} lab={net}}}")
        if reason:
            lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: typeout.py TABLE")
    sys.stdout.write(sheet(*read(sys.argv[1])))
