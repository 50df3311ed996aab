# ---------------------------------------------------------------------------
# corners.py  simulation header of one corner from another's
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError

__all__ = ["MeasurementError", "Corner", "corner_table", "derive_header"]

# res and cap words as the kit's file names spell them
PARAMETER_WORD = {"typ": "nom", "high": "high", "low": "low"}
RESCAP_WORD    = {"typ": "typical", "high": "high", "low": "low"}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


def corner_table(limits):
    """Corners of a limits file, by name."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the corner table of {path}: {error}") from None
    table = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(name=entry["name"], process=entry["process"],
                            vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                            res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
                            params=dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"corner entry {entry!r} of {path} is incomplete ({error})") from None
        for side in (corner.res, corner.cap):
            if side not in PARAMETER_WORD:
                raise MeasurementError(f"corner {corner.name} of {path}: unknown res or cap {side!r}")
        table[corner.name] = corner
    if not table:
        raise MeasurementError(f"{path} holds no [[corner]] table")
    return table


# ---------------------------------------------------------------------------
# Lines that differ between corners
# ---------------------------------------------------------------------------

def _file_rules():
    include = r"(\.include\s+\S*/)"
    return [
        ("FET parameter file", include + r"continuous/parameters_fet_([a-z]+)\.spice",
         lambda corner: [corner.process]),
        ("resistor parameter file", include + r"continuous/parameters_res_([a-z]+)\.spice",
         lambda corner: [PARAMETER_WORD[corner.res]]),
        ("capacitor parameter file", include + r"continuous/parameters_cap_([a-z]+)\.spice",
         lambda corner: [PARAMETER_WORD[corner.cap]]),
        ("process corner file", include + r"corners/([a-z]+)\.spice",
         lambda corner: [corner.process]),
        ("specialized cell file", include + r"corners/([a-z]+)/specialized_cells\.spice",
         lambda corner: [corner.process]),
        ("resistor and capacitor corner file", include + r"rescap/res_([a-z]+)__cap_([a-z]+)\.spice",
         lambda corner: [RESCAP_WORD[corner.res], RESCAP_WORD[corner.cap]]),
        ("linear resistor and capacitor corner file",
         include + r"rescap/res_([a-z]+)__cap_([a-z]+)__lin\.spice",
         lambda corner: [RESCAP_WORD[corner.res], RESCAP_WORD[corner.cap]]),
    ]


def _one_line(lines, pattern, what):
    found = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line.strip())]
    if len(found) != 1:
        raise MeasurementError(f"header holds {len(found)} lines of the {what}, expected one")
    return found[0]


def _exchange_file(lines, what, pattern, words, source, target):
    index = _one_line(lines, pattern, what)
    match = re.fullmatch(pattern, lines[index].strip())
    if list(match.groups()[1:]) != words(source):
        raise MeasurementError(f"the {what} of the header ({lines[index].strip()}) is not "
                               f"corner {source.name}'s")
    text = match.string
    for group, word in reversed(list(zip(range(2, len(match.groups()) + 1), words(target)))):
        text = text[:match.start(group)] + word + text[match.end(group):]
    lines[index] = text


def _exchange_value(lines, what, prefix, old, new, source):
    pattern = re.escape(prefix) + rf"\s*({NUMBER})"
    index = _one_line(lines, pattern, what)
    value = float(re.fullmatch(pattern, lines[index].strip()).group(1))
    if not math.isclose(value, float(old), rel_tol=1e-9, abs_tol=1e-12):
        raise MeasurementError(f"the {what} of the header ({lines[index].strip()}) is not "
                               f"corner {source.name}'s {old:g}")
    lines[index] = f"{prefix}{new:g}" if prefix.endswith("=") else f"{prefix} {new:g}"


def derive_header(text, source, target):
    """Header text of corner target, from the header that signoff wrote for source."""
    if set(source.params) != set(target.params):
        raise MeasurementError(f"corners {source.name} and {target.name} set different "
                               f"parameters ({sorted(source.params)}, {sorted(target.params)})")
    lines = text.splitlines()

    for what, pattern, words in _file_rules():
        _exchange_file(lines, what, pattern, words, source, target)

    _exchange_value(lines, "temperature", ".temp", source.temp, target.temp, source)
    _exchange_value(lines, "supply", ".param vdd=", source.vdd, target.vdd, source)
    for name in sorted(source.params):
        _exchange_value(lines, f"parameter {name}", f".param {name}=",
                        source.params[name], target.params[name], source)

    # the title names the corner
    if lines and lines[0].strip() == f"* {source.name}":
        lines[0] = f"* {target.name}"

    return "\n".join(lines) + "\n"
