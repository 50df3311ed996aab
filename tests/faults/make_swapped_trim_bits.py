#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_swapped_trim_bits.py  writes the swapped-trim-bits fault patch
# ---------------------------------------------------------------------------
"""Usage: make_swapped_trim_bits.py

Rewrites tests/faults/swapped_trim_bits.patch against the current trim array
schematic, which is generated and so moves when its sizes change.
"""
import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = "xschem/bt_trim_array.sch"
HEADER = """Deliberate test bug: the gates of the bit 0 and bit 1 switches are wired to
the wrong trim pins, so codes step by 2, -1, 2 units and the array is not
monotonic. trim_monotonic must catch it. Written by
tests/faults/make_swapped_trim_bits.py.

"""


def main():
    lines = (ROOT / SCHEMATIC).read_text().splitlines(keepends=True)
    faulty = list(lines)
    swap = {"TRIM0": "TRIM1", "TRIM1": "TRIM0"}
    gates = [index for index, line in enumerate(lines)
             if re.match(r"C \{lab_pin\.sym\} .* lab=TRIM[01]\}", line)]
    if len(gates) != 2:
        raise SystemExit(f"expected two switch gate labels on TRIM0 and TRIM1, found {len(gates)}")
    for index in gates:
        pin = re.search(r"lab=(TRIM[01])\}", lines[index])[1]
        faulty[index] = lines[index].replace(f"lab={pin}}}", f"lab={swap[pin]}}}")
    diff = difflib.unified_diff(lines, faulty, f"a/{SCHEMATIC}", f"b/{SCHEMATIC}")
    (ROOT / "tests" / "faults" / "swapped_trim_bits.patch").write_text(HEADER + "".join(diff))


if __name__ == "__main__":
    main()
