# ---------------------------------------------------------------------------
# netlist.py  devices found by their terminal nets
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

from .errors import MeasurementError

__all__ = ["Device", "devices", "find", "read_show", "operating_point"]

KIT_PREFIX = "sky130_fd_pr__"

# ngspice prints device names in show tables cut to this many characters
SHOW_NAME_WIDTH = 21


@dataclass(frozen=True)
class Device:
    path:  str
    model: str
    nets:  tuple

    @property
    def spice_name(self):
        return f"m.{self.path}.m{self.model}".lower()


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _subcircuits(text):
    blocks, name = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasurementError(f"nested .subckt {words[1]} in {name}")
            name = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            blocks[name] = (ports, [])
        elif keyword == ".ends":
            if name is None:
                raise MeasurementError(".ends without .subckt")
            name = None
        elif name is not None and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            blocks[name][1].append((words[0].lower(), nets[:-1], nets[-1].lower()))
    if name is not None:
        raise MeasurementError(f".subckt {name} has no .ends")
    return blocks


def devices(text, cell, instance):
    """Kit MOSFETs of cell, flattened under the deck's instance name.

    Nets inside the cell are given as the deck would probe them, with the
    hierarchy joined by dots and the cell's ports named as they are in it.
    """
    blocks = _subcircuits(text)
    cell = cell.lower()
    if cell not in blocks:
        raise MeasurementError(f"no .subckt {cell} in the netlist")
    found = []

    def walk(name, path, local):
        for element, nets, model in blocks[name][1]:
            mapped = tuple(local.get(net.lower(), f"{path}.{net}".lower()) for net in nets)
            if model in blocks:
                ports = blocks[model][0]
                if len(ports) != len(nets):
                    raise MeasurementError(f"{element} in {name} has {len(nets)} nets, "
                                           f"{model} has {len(ports)} ports")
                walk(model, f"{path}.{element}",
                     {port.lower(): net for port, net in zip(ports, mapped)})
            elif model.startswith(KIT_PREFIX) and len(nets) == 4:
                found.append(Device(f"{path}.{element}", model, mapped))

    ports = blocks[cell][0]
    walk(cell, instance.lower(), {port.lower(): port.lower() for port in ports})
    return found


def find(found, model, gate=None, source=None):
    """Devices of one model with their gate and one channel end on the given nets.

    An extractor may list either channel end first, so the source is looked
    for at both ends. Dummies, whose channel ends share one net, are left out.
    """
    chosen = [device for device in found if device.model == model.lower()
              and device.nets[0] != device.nets[2]
              and (gate is None or device.nets[1] == gate.lower())
              and (source is None or source.lower() in (device.nets[0], device.nets[2]))]
    if not chosen:
        raise MeasurementError(f"no {model} with gate {gate} and source {source}")
    return chosen


# ---------------------------------------------------------------------------
# Operating points from ngspice show tables
# ---------------------------------------------------------------------------

def read_show(text, marker):
    """Tables of 'show' printed after each 'marker = value' line, by value."""
    tables, current, names = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == marker and words[1] == "=":
            current, names = words[2], []
            tables[current] = {}
            continue
        if not words:
            names = []
            continue
        if current is None:
            continue
        if words[0] == "device":
            names = [name.lower() for name in words[1:]]
        elif words[0] == "model":
            continue
        elif names and len(words) == len(names) + 1 and re.fullmatch(r"[a-z_0-9]+", words[0]):
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasurementError(f"unreadable show row: {line.strip()}") from None
            for name, value in zip(names, values):
                parameters = tables[current].setdefault(name, {})
                if words[0] in parameters:
                    raise MeasurementError(f"show prints {name} twice, so its cut name is not unique")
                parameters[words[0]] = value
    return tables


def operating_point(table, device, source=None):
    """Parameters of one device from a show table, matched by its cut name.

    With source given and found at the listed drain, vgs and vds are turned
    round to that source, since ngspice reports them from the listed one.
    """
    cut = device.spice_name[:SHOW_NAME_WIDTH]
    if cut not in table:
        raise MeasurementError(f"{device.spice_name} is not in the show table")
    point = dict(table[cut])
    missing = {"vds", "vdsat", "vgs", "vth"} - set(point)
    if missing:
        raise MeasurementError(f"{device.spice_name} has no {', '.join(sorted(missing))}")
    if source is not None and device.nets[2] != source.lower():
        point["vgs"] -= point["vds"]
        point["vds"] = -point["vds"]
    return point
