#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_trim_array.py  types out the trim array schematic
# ---------------------------------------------------------------------------
"""Usage: gen_trim_array.py OUT.sch

The string runs from TOP through the fixed units, then bit 6 down to bit 0,
then the TC device to ground, so the widest switches sit lowest where they
see the most gate drive. Every unit is a row of three segments, units go
sixteen to a row, and each bit's switch sits at the left of its own rows.
"""
import sys

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
UNIT_W         = 2.85               # a standard res_high_po width
SEGMENT_L      = 0.52               # near the shortest that Magic's rules take, head 56%
SEGMENTS       = 3                  # segments in series, about 0.6 kOhm a unit
FIXED_UNITS    = 99                 # with TC_W, keeps the TC device in triode at code 127, ss, low R, 0 C
LSB_SWITCH_W   = 128                # R_on of bit k under 1% of its segment
SWITCH_L       = 0.15
TC_W, TC_L     = 16.8, 2            # wide, so V_DS stays under half its overdrive at ss, 0 C

# ---------------------------------------------------------------------------
# Drawing grid
# ---------------------------------------------------------------------------
UNITS_PER_ROW  = 16
PITCH          = 110                # segment to segment along a row
ROW_PITCH      = 260
X0, Y0         = 0, 0               # centre of the first segment
ENTRY_X        = X0 - 60            # column that carries the string from row to row
SWITCH_X       = X0 - 260
PORT_X         = X0 - 700

RES = "sky130_fd_pr/res_high_po.sym"
NFET = "sky130_fd_pr/nfet_01v8.sym"
NFET_LVT = "sky130_fd_pr/nfet_01v8_lvt.sym"


class Sheet:
    def __init__(self):
        self.ports, self.body, self.labels = {}, [], 0

    def port(self, symbol, x, y, net, flip=0):
        self.ports[net] = (symbol, x, y, flip)

    def device(self, symbol, x, y, rot, flip, props):
        self.body.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{props}}}")

    def wire(self, *points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.body.append(f"N {x0} {y0} {x1} {y1} {{}}")

    def label(self, symbol, x, y, net, flip=0):
        self.labels += 1
        self.body.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, text, size=0.2):
        self.body.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{layer=4}}")


# ---------------------------------------------------------------------------
# Rows of units
# ---------------------------------------------------------------------------

def row(sheet, y, units, first):
    """One row of units, left to right, returning the node that leaves it."""
    x = X0
    node = first
    sheet.wire((ENTRY_X, y), (x - 30, y))
    for name, bottom in units:
        nodes = [node] + [f"{name}_{index}" for index in range(1, SEGMENTS)] + [bottom]
        for index in range(SEGMENTS):
            sheet.device(RES, x, y, 1, 1, f"name=R{name}{'abcdefgh'[index]} W={UNIT_W} L={SEGMENT_L} "
                         f"model=res_high_po spiceprefix=X mult=1")
            sheet.wire((x, y + 20), (x, y + 40))
            if index < SEGMENTS - 1 or bottom != units[-1][1]:
                sheet.wire((x + 30, y), (x + PITCH - 30, y))
                sheet.label("lab_wire.sym", x + 75, y, nodes[index + 1])
            x += PITCH
        node = bottom
    last = x - PITCH
    sheet.wire((X0, y + 40), (last, y + 40))
    sheet.label("lab_pin.sym", X0, y + 40, "VSS")
    sheet.wire((last + 30, y), (last + 60, y), (last + 60, y + 80), (ENTRY_X, y + 80))
    sheet.label("lab_wire.sym", last + 50, y + 80, node)
    return node


def group(sheet, y, names, first):
    """Units in rows of sixteen, each row entered from the left column."""
    node = first
    for start in range(0, len(names), UNITS_PER_ROW):
        if start:
            sheet.wire((ENTRY_X, y - ROW_PITCH + 80), (ENTRY_X, y))
        node = row(sheet, y, names[start:start + UNITS_PER_ROW], node)
        y += ROW_PITCH
    return node, y


def switch(sheet, bit, y_first, y_last):
    width = LSB_SWITCH_W / 2 ** bit
    fingers = max(1, round(width / 8))
    finger = width / fingers
    diffusion = (fingers // 2 + 1) * finger * 0.29
    perimeter = 2 * (fingers // 2 + 1) * (finger + 0.29)
    x, y = SWITCH_X, y_first - 60
    sheet.device(NFET, x, y, 0, 0, f"name=Ms{bit} W={width:g} L={SWITCH_L} nf={fingers} mult=1 "
                 f"ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.2f} ps={perimeter:.2f} "
                 f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X")
    sheet.wire((x + 20, y - 30), (ENTRY_X, y - 30))
    sheet.wire((x + 20, y + 30), (x + 20, y_last + 80), (ENTRY_X, y_last + 80))
    sheet.wire((x + 20, y), (x + 140, y))
    sheet.label("lab_pin.sym", x + 140, y, "VSS", 1)
    sheet.port("ipin.sym", PORT_X, y, f"TRIM{bit}")
    sheet.wire((PORT_X, y), (x - 20, y))
    sheet.text(PORT_X + 40, y + 20, f"bit {bit} switch, R_on under 1% of\n"
               f"its {2 ** bit} units at ss, 85 C, 1.62 V")


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sheet = Sheet()
    sheet.port("iopin.sym", PORT_X, Y0 - 180, "TOP", 1)
    sheet.wire((PORT_X, Y0 - 180), (ENTRY_X, Y0 - 180), (ENTRY_X, Y0))
    sheet.text(X0, Y0 - 170, f"{FIXED_UNITS} fixed units, the same size as the trim units, "
               "set the string's share of V_R at code 127")
    fixed = [(f"rf{index}", f"f{index}") for index in range(1, FIXED_UNITS + 1)]
    node, y = group(sheet, Y0, fixed, "TOP")

    for bit in range(6, -1, -1):
        sheet.wire((ENTRY_X, y - ROW_PITCH + 80), (ENTRY_X, y))
        sheet.text(X0, y - 170, f"bit {bit}, {2 ** bit} units")
        names = [(f"r{bit}_{index}", f"b{bit}_{index}") for index in range(1, 2 ** bit + 1)]
        y_first = y
        node, y = group(sheet, y, names, node)
        switch(sheet, bit, y_first, y - ROW_PITCH)

    # triode TC device below the last row
    y_tc = y - ROW_PITCH + 230
    diffusion = TC_W * 0.29
    sheet.device(NFET_LVT, ENTRY_X - 20, y_tc, 0, 0, f"name=Mtc W={TC_W} L={TC_L} nf=1 mult=1 "
                 f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * (TC_W + 0.29):.2f} ps={2 * (TC_W + 0.29):.2f} "
                 f"nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X")
    sheet.wire((ENTRY_X, y_tc - 150), (ENTRY_X, y_tc - 30))
    sheet.wire((ENTRY_X, y_tc + 30), (ENTRY_X, y_tc + 90))
    sheet.wire((ENTRY_X, y_tc), (ENTRY_X + 100, y_tc), (ENTRY_X + 100, y_tc + 90))
    sheet.wire((PORT_X, y_tc + 90), (ENTRY_X + 100, y_tc + 90))
    sheet.wire((PORT_X, y_tc), (ENTRY_X - 40, y_tc))
    sheet.port("ipin.sym", PORT_X, y_tc, "VTC")
    sheet.port("iopin.sym", PORT_X, y_tc + 90, "VSS", 1)
    sheet.text(ENTRY_X + 160, y_tc - 10, "triode TC device, gate at 1.2 VREF")

    # the pins' order in the file is the subcircuit's port order
    order = ["VSS", "TOP", "VTC"] + [f"TRIM{bit}" for bit in range(6, -1, -1)]
    head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, net in enumerate(order):
        symbol, x, y, flip = sheet.ports[net]
        head.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name=p{index + 1} lab={net}}}")
    head.append(f"T {{bt_trim_array  trim resistor array and TC device}} {PORT_X} {Y0 - 400} 0 0 0.6 0.6 {{}}")
    head.append(f"T {{Generated by tools/gen_trim_array.py (make trim-array), edit the generator "
                f"and not this file}} {PORT_X} {Y0 - 320} 0 0 0.4 0.4 {{}}")
    with open(sys.argv[1], "w") as handle:
        handle.write("\n".join(head + sheet.body) + "\n")


if __name__ == "__main__":
    main()
