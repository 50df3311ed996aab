Leaf schematics redrawn with wires
==================================

The leaves bt_vtoi, bt_ramp, bt_mirror, bt_comparator and bt_clock_logic are
drawn with wires, in place of the grids of devices joined only by net labels
that the SPICE importer had placed. Signal flows from left to right, with VDD
at the top, VSS at the bottom and PMOS above NMOS. Matched devices sit side by
side. These are the OTA and TC bias pairs over their mirror loads, the
mirror's units in one row on a common IIN gate line with their cascodes in a
row below, the comparator's nine tail units and the reset extension's four
units and cascodes. Every size keeps its reason as a short note beside the
device or its group.

The trim array is still generated. tools/gen_trim_array.py now types out its
schematic directly, with wires, sixteen units to a row and each bit's switch
at the left of its own rows, and the file says that it is generated and by
what. The importer tools/spice_to_xschem.py has been removed, together with its
steps in the Makefile.

1. Drawing rules
----------------

Net labels are used for ports, for rails where a wire would cross the drawing
(the bulks of cascodes and followers, and the rails of a second band), and
for nets that leave a group (og and og2 from the start-up block, da and db
from the comparator's first stage, and nb, PCAS, RUN, RUN_B, CLK_OUT and CMP
where they return to an earlier group). Internal nets keep their names
through wire tags (lab_wire), because benches probe nodes such as db and the
extracted core keeps the schematic's net names. Inputs are placed at the left
and outputs at the right. The comparator and the clock logic keep an inout
pin for every port, as their netlists declared them before.

Device instances are written in the order of the old files, so xschem lists
them in the same order and every netlist is the old one byte for byte.

A script checked every file for wire ends that land on no pin, label or
wire, for pins in the middle of a wire and for wires that run through a
device body, and found none. Every leaf was also looked at as a PNG that
xschem wrote under Xvfb, and overlapping texts were moved apart. Wires still
cross without a junction in the mirror (20 crossings, where the drains of a
row pass its gate lines), the comparator (9, the tail units' drains across
the PBIAS line) and the clock logic (6, the same in the reset extension).

2. Netlist comparison
---------------------

The netlists of all six leaves were copied to build/leafs-before before any
schematic changed. After the redraw every leaf was remade with
``make build/netlist/NAME.spice`` and compared in two ways.

- ``netgen -batch lvs "build/leafs-before/NAME.spice NAME" "build/netlist/NAME.spice NAME" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt``
- A sorted diff of the device lines, with continuation lines joined, and
  ``cmp`` on the whole files.

The last run was at 07:22 UTC on 2026-12-25, after ``make netlists
check-generated``. The table below gives what it printed.

============== ============================================= ================ =============== ==========
Leaf           netgen final result                           Subcircuit pins  Device lines    Whole file
============== ============================================= ================ =============== ==========
bt_vtoi        Circuits match uniquely                       equivalent       identical       identical
bt_ramp        Circuits match uniquely                       equivalent       identical       identical
bt_mirror      Circuits match uniquely (6 symmetries)        equivalent       identical       identical
bt_comparator  Circuits match uniquely                       equivalent       identical       identical
bt_clock_logic Circuits match uniquely (3 symmetries)        equivalent       identical       identical
bt_trim_array  Circuits match uniquely                       equivalent       identical       identical
============== ============================================= ================ =============== ==========

The symmetries are those of identical devices in parallel (mirror units and
cascodes, extension units), which netgen resolved by net and pin name. netgen
treats the kit's devices as black boxes with this setup file, so it compares
connectivity and pins only, and the sizes and parameters rest on the device
lines, which did not change. Nothing failed to match. No simulation was run,
because the netlists are unchanged.

3. Planted faults
-----------------

Two planted faults patch these schematics. Both were remade against the new
files with the same slip, and ``make check-generated`` applies every patch
in a dry run.

- enable_bypasses_latch deletes the four wires that carry run_latch to xrun
  and xrunb and puts EN labels on their A pins. Its netlist differs from the
  clean one only in the lines of xrun and xrunb, whose input becomes EN.
- ramp_mirror_unit deletes Mmr4 and Mcr4 with the wires, tag and bulk label
  of their column and ends the PCAS line at Mcr3. Its netlist differs from the
  clean one only in those two devices.

``make check-generated`` now copies every folder that a patch names (xschem,
layout and rtl at present) before the dry run. The logic_window_255 fault
patches rtl/bt_trim_search.sv, which the former copy of xschem and layout
alone did not hold.
