#!/usr/bin/env python3
# Schematic typeout
#
# Types out an xschem schematic from a block's device list (xschem/blocks/NAME.cir).
# Every device pin is tied to a net label, so the drawing is a grid of devices with
# their size notes beside them, and xschem's own netlister gives the SPICE back.
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SYMBOL_DIR = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "xschem")
MOS_MODELS = {"sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym"}
CELL_LIBRARY = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
PITCH_X = 320
PITCH_Y = 240
COLUMNS = 6


class BlockError(Exception):
    pass


def symbol_pins(symbol):
    # read pin names and centres from the kit symbol
    path = os.path.join(SYMBOL_DIR, symbol)
    pins = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
            if match:
                x1, y1, x2, y2 = (float(v) for v in match.group(1, 2, 3, 4))
                pins.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise BlockError(f"no pins in symbol {path}")
    return pins


def cell_ports(cell):
    # read a kit cell's port order from its SPICE library
    with open(CELL_LIBRARY) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    raise BlockError(f"kit cell {cell} not found in {CELL_LIBRARY}")


def parse_block(text):
    # collect ports, devices and the comment lines above each device
    name, ports, devices, notes = None, [], [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            notes = []
            continue
        if line.startswith("*"):
            notes.append(line.lstrip("* ").strip())
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, ports = words[1], words[2:]
            notes = []
        elif keyword == ".ends":
            break
        elif keyword.startswith("x"):
            params = [w for w in words[1:] if "=" in w]
            nodes = [w for w in words[1:] if "=" not in w]
            cell = nodes.pop()
            devices.append({"name": words[0][1:], "nodes": nodes, "cell": cell,
                            "params": params, "note": " ".join(notes), "line": number})
            notes = []
        else:
            raise BlockError(f"line {number}: cannot read '{line}'")
    if name is None or not devices:
        raise BlockError("no .subckt with devices found")
    return name, ports, devices


def device_lines(device, x, y):
    # place one device and tie each pin to its net
    cell, nodes = device["cell"], device["nodes"]
    params = dict(p.split("=", 1) for p in device["params"])
    if cell in MOS_MODELS:
        if len(nodes) != 4:
            raise BlockError(f"line {device['line']}: {cell} needs four nodes")
        symbol = MOS_MODELS[cell]
        attrs = (f"name={device['name']} l={params.get('l', '0.13u')} w={params.get('w', '0.15u')} "
                 f"ng={params.get('ng', '1')} m=1 model={cell} spiceprefix=X")
        pins = dict(zip(["D", "G", "S", "B"], nodes))
    elif cell == "cap_cmim":
        if len(nodes) != 2:
            raise BlockError(f"line {device['line']}: {cell} needs two nodes")
        symbol = "sg13g2_pr/cap_cmim.sym"
        attrs = f"name={device['name']} w={params.get('w', '7u')} l={params.get('l', '7u')} m=1 model=cap_cmim spiceprefix=X"
        pins = dict(zip(["c0", "c1"], nodes))
    elif cell.startswith("sg13g2_"):
        symbol = f"sg13g2_stdcells/{cell}.sym"
        ports = cell_ports(cell)
        if len(nodes) != len(ports):
            raise BlockError(f"line {device['line']}: {cell} needs {len(ports)} nodes")
        pins = dict(zip(ports, nodes))
        attrs = f"name=x{device['name']} VDD={pins['VDD']} VSS={pins['VSS']} prefix=sg13g2_"
    else:
        raise BlockError(f"line {device['line']}: unknown cell {cell}")
    lines = [f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}"]
    for pin, px, py in symbol_pins(symbol):
        if pin in pins:
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {0 if px > 0 else 1} "
                         f"{{name=l_{device['name']}_{pin} lab={pins[pin]}}}")
    if device["note"]:
        lines.append(f"T {{{device['note']}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")
    return lines


def typeout(source):
    with open(source) as handle:
        name, ports, devices = parse_block(handle.read())
    out = ["v {xschem version=3.4.7 file_version=1.2}",
           "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{name}: typed out by xschem/typeout.py from xschem/blocks/{name}.cir, do not edit}} "
           f"-200 -400 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -200 {index * 40 - 300} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, device in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        out.extend(device_lines(device, x, y))
    return name, "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: typeout.py BLOCK.cir OUT.sch", file=sys.stderr)
        return 2
    try:
        name, text = typeout(argv[1])
    except (BlockError, OSError) as error:
        print(f"typeout: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"typeout: {name} -> {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
