#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_trim_array.py  types out the trim array's SPICE draft
# ---------------------------------------------------------------------------
"""Usage: gen_trim_array.py OUT.spice

The string runs from TOP through the fixed units, then bit 6 down to bit 0,
then the TC device to ground, so the widest switches sit lowest where they
see the most gate drive.
"""
import sys

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------
UNIT_W         = 2.85               # a standard res_high_po width
SEGMENT_L      = 0.52               # near the shortest that Magic's rules take, head 56%
SEGMENTS       = 3                  # segments in series, about 0.6 kOhm a unit
FIXED_UNITS    = 95                 # centres ss_cold and ff_hot on the trim window
LSB_SWITCH_W   = 128                # R_on of bit k under 1% of its segment
SWITCH_L       = 0.15
TC_W, TC_L     = 16, 2              # wide, so V_DS stays under half its overdrive at ss, 0 C


def unit(lines, name, top, bottom, note):
    lines.append(f"* {note}")
    nodes = [top] + [f"{name}_{index}" for index in range(1, SEGMENTS)] + [bottom]
    for index in range(SEGMENTS):
        lines.append(f"x{name}{'abcdefgh'[index]} {nodes[index]} {nodes[index + 1]} VSS "
                     f"sky130_fd_pr__res_high_po W={UNIT_W} L={SEGMENT_L}")


def switch(lines, bit, top, bottom):
    width = LSB_SWITCH_W / 2 ** bit
    fingers = max(1, round(width / 8))
    finger = width / fingers
    diffusion = (fingers // 2 + 1) * finger * 0.29
    perimeter = 2 * (fingers // 2 + 1) * (finger + 0.29)
    lines.append(f"* bit {bit}, R_on under 1% of {2 ** bit} units at ss, 85 C, 1.62 V")
    lines.append(f"xs{bit} {top} TRIM{bit} {bottom} VSS sky130_fd_pr__nfet_01v8 W={width:g} L={SWITCH_L} "
                 f"nf={fingers} ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    ports = " ".join(f"TRIM{bit}" for bit in range(6, -1, -1))
    lines = [f".subckt bt_trim_array VSS TOP VTC {ports}",
             "*.PININFO VSS:B TOP:B VTC:I " + " ".join(f"TRIM{bit}:I" for bit in range(6, -1, -1))]

    node = "TOP"
    for index in range(1, FIXED_UNITS + 1):
        below = f"f{index}"
        unit(lines, f"rf{index}", node, below, "fixed unit" if index > 1 else "fixed unit, same size as the trim units")
        node = below

    for bit in range(6, -1, -1):
        top = node
        for index in range(1, 2 ** bit + 1):
            below = f"b{bit}_{index}"
            unit(lines, f"r{bit}_{index}", node, below, f"bit {bit} unit")
            node = below
        switch(lines, bit, top, node)

    diffusion = TC_W * 0.29
    lines.append("* triode TC device, gate at 1.2 VREF")
    lines.append(f"xtc {node} VTC VSS VSS sky130_fd_pr__nfet_01v8_lvt W={TC_W} L={TC_L} nf=1 "
                 f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * (TC_W + 0.29):.2f} ps={2 * (TC_W + 0.29):.2f}")
    lines.append(".ends")
    with open(sys.argv[1], "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
