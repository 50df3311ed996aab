#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spice_to_xschem.py  imports a leaf SPICE draft as an xschem schematic
# ---------------------------------------------------------------------------
"""Usage: spice_to_xschem.py DRAFT.spice OUT.sch [--title TEXT]

Every device is placed on a grid with a net label on each pin, and the
comment line just above a device becomes its note in the schematic.
"""
import os
import re
import sys

PDK_XSCHEM = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "xschem")
DEVICES = "/usr/local/share/xschem/xschem_library/devices"

# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

def symbol_pins(path):
    pins = {}
    for line in open(path):
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x = (float(match[1]) + float(match[3])) / 2
            y = (float(match[2]) + float(match[4])) / 2
            pins[match[5]] = (round(x / 2.5) * 2.5, round(y / 2.5) * 2.5)
    if not pins:
        raise SystemExit(f"no pins in {path}")
    return pins


def stdcell_order(path):
    text = open(path).read()
    format_line = re.search(r'format="([^"]*)"', text)[1]
    return re.findall(r"@@(\w+)", format_line)


# ---------------------------------------------------------------------------
# Draft parsing
# ---------------------------------------------------------------------------

def parse(path):
    name, ports, info, devices, note = None, [], {}, [], []
    for raw in open(path):
        line = raw.strip()
        if not line:
            note = []
            continue
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                port, direction = item.split(":")
                info[port] = direction
            continue
        if line.startswith("*"):
            if name is not None:
                note.append(line.lstrip("*").strip())
            continue
        if line.startswith("+"):
            raise SystemExit(f"{path}: continuation lines are not imported: {line}")
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            name, ports = fields[1], fields[2:]
        elif head == ".ends":
            break
        elif head[0] in "xc":
            devices.append((fields, "\n".join(part for part in note if part)))
            note = []
        else:
            raise SystemExit(f"{path}: cannot import {line}")
    if name is None:
        raise SystemExit(f"{path}: no .subckt")
    return name, ports, info, devices


def split_params(fields):
    nets, params = [], {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key] = value
        else:
            nets.append(field)
    return nets, params


# ---------------------------------------------------------------------------
# Device to symbol instance
# ---------------------------------------------------------------------------

def instance(fields):
    name = fields[0]
    nets, params = split_params(fields[1:])
    if name[0].lower() == "c":
        value = nets[2] if len(nets) > 2 else params.get("value")
        return ("capa.sym", os.path.join(DEVICES, "capa.sym"), ["p", "m"], nets[:2],
                f"name=C{name[1:]} m=1 value={value} footprint=1206 device=\"wire load\"")
    model = nets[-1]
    nets = nets[:-1]
    if model.startswith("sky130_fd_pr__"):
        short = model[len("sky130_fd_pr__"):]
        path = os.path.join(PDK_XSCHEM, "sky130_fd_pr", short + ".sym")
        if short.startswith(("nfet", "pfet")):
            w = params["W"]
            props = (f"name=M{name[1:]} W={w} L={params['L']} nf={params.get('nf', 1)} mult=1 "
                     f"ad={params.get('ad', 0)} as={params.get('as', 0)} pd={params.get('pd', 0)} ps={params.get('ps', 0)} "
                     f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model={short} spiceprefix=X")
            return ("sky130_fd_pr/" + short + ".sym", path, ["D", "G", "S", "B"], nets, props)
        if short.startswith("res_high_po"):
            props = f"name=R{name[1:]} W={params['W']} L={params['L']} model={short} spiceprefix=X mult=1"
            return ("sky130_fd_pr/" + short + ".sym", path, ["M", "P", "B"], nets, props)
        if short.startswith("cap_mim"):
            props = f"name=C{name[1:]} model={short} W={params['W']} L={params['L']} MF={params.get('MF', 1)} spiceprefix=X"
            return ("sky130_fd_pr/" + short + ".sym", path, ["c0", "c1"], nets, props)
    if model.startswith("sky130_fd_sc_hd__"):
        short = model[len("sky130_fd_sc_hd__"):]
        path = os.path.join(PDK_XSCHEM, "sky130_stdcells", short + ".sym")
        order = stdcell_order(path)
        signals = [net for net in nets]
        # kit cell SPICE order: inputs, VGND VNB VPB VPWR, outputs
        supplies = dict(zip(["VGND", "VNB", "VPB", "VPWR"], signals[len(signals) - 4 - n_outputs(path):][:4]))
        signal_nets = signals[:len(signals) - 4 - n_outputs(path)] + signals[len(signals) - n_outputs(path):]
        props = (f"name={name} VGND={supplies['VGND']} VNB={supplies['VNB']} VPB={supplies['VPB']} "
                 f"VPWR={supplies['VPWR']} prefix=sky130_fd_sc_hd__")
        return ("sky130_stdcells/" + short + ".sym", path, order, signal_nets, props)
    raise SystemExit(f"unknown device model {model}")


def n_outputs(path):
    return sum(1 for line in open(path) if re.match(r"B 5 .*dir=out", line))


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def main():
    args = sys.argv[1:]
    if len(args) < 2:
        raise SystemExit(__doc__)
    draft, out = args[0], args[1]
    title = args[args.index("--title") + 1] if "--title" in args else ""
    name, ports, info, devices = parse(draft)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{os.path.basename(out)}  {title}}} -600 -300 0 0 0.5 0.5 {{}}")
    lines.append(f"T {{Imported from its SPICE draft by tools/spice_to_xschem.py}} -600 -250 0 0 0.3 0.3 {{}}")
    kind = {"I": "ipin.sym", "O": "opin.sym", "B": "iopin.sym"}
    for row, port in enumerate(ports):
        symbol = kind[info.get(port, "B")]
        lines.append(f"C {{{symbol}}} -500 {row * 30} 0 0 {{name=p{row + 1} lab={port}}}")
    label = 0
    columns = 4
    for index, (fields, note) in enumerate(devices):
        symbol, path, pin_order, nets, props = instance(fields)
        if len(pin_order) != len(nets):
            raise SystemExit(f"{fields[0]}: {len(nets)} nets for pins {pin_order}")
        pins = symbol_pins(path)
        x = (index % columns) * 600
        y = (index // columns) * 300
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{props}}}")
        for pin, net in zip(pin_order, nets):
            px, py = pins[pin]
            label += 1
            flip = 1 if px > 0 or (px == 0 and py != 0) else 0
            lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{label} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x - 60} {y + 60} 0 0 0.2 0.2 {{layer=4}}")
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
