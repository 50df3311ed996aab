Extracted RAMP capacitance
==========================

1. Symptom
----------

With bt_core on its extracted netlist, the oscillator at tt, 0 C, 1.98 V and
code 64 ran at 3.6608 MHz against 3.8976 MHz on the schematic, 6.1% slower
(the osc deck of the run folder, run by hand at a 0.25 ns step ceiling on
both netlists). The trim window had been centred on the schematic, with the
nominal codes at 104 (ss_cold), 70 (tt) and 20 (ff_hot) against the window
of 8 to 119, so the extracted core would have moved every code up by about
13 and put ss_cold's mismatch samples beyond code 119.

2. First fix
------------

Magic's extraction put 69.9 fF from RAMP to VSS, 6.0% of the 24 um by 24 um
MIM capacitor. The capacitor was drawn 23.3 um square instead, sized so that
its area term and the extracted capacitance made up the 24 um capacitor's
area term. The extraction of that layout gave 67.0 fF from RAMP to VSS, 2.0
fF to og2 and 1.4 fF to RST. One trim at each corner on the extracted core
(27 C, 1.8 V) then gave code 71 at tt, 105 at ss_cold and 24 at ff_hot. The
schematic of bt_core ran about 6% faster than the drawn core, and its
nominal codes were 9 at ff_hot and 97 at ss_cold.

That sizing also rested on a wrong reading of the kit. The kit's model of
sky130_fd_pr__cap_mim_m3_1 holds a perimeter term besides the area term
(0.19 fF/um at typical), so the schematic already carries the plate's own
fringe.

3. Cause
--------

Most of the 67 fF belongs to the capacitor cell itself. The generator's
23.3 um cap_mim_m3_1, placed alone in an empty cell and extracted with the
same Magic commands, gave 48.2 fF from its top plate to its bottom plate and
2.4 fF to the substrate. That run was made with a short script in a
temporary folder, which was not kept. The generator covers the whole top
plate with contacts and metal4, and the kit's extraction rules take metal4
over metal3 at 84 aF/um^2 without counting capm as a shield, although capm
lies between them. In bt_core the bottom plate and the substrate are both
VSS, so the two terms showed as one capacitor from RAMP to VSS.

The other 16 fF or so was wiring. RAMP left the ramp rows on two metal3
buses to a metal4 column at the right edge of the core (57 um^2 of metal3
with 285 um of edge), and that column ran beside og2's, which gave the 2.0
fF to og2.

4. Fix
------

The top plate's contacts and metal4 now cover a strip at its left edge, 5%
of the plate's width (the generator's ccov parameter). The reset switch is
placed above the capacitor, and one metal4 strap joins the strip to the
reset drains' bus. RAMP's port label sits on that strap, so RAMP no longer
reaches the columns. The reset switch in xschem/bt_ramp.sch now carries the
drawn junctions (two fingers, each with its own drain).

The extraction of the new layout (``signoff extract signoff/bt_core.toml
bt_core``) gives the RAMP capacitors below.

.. list-table::
   :header-rows: 1

   * - RAMP to
     - 23.3 um plate, buses and column
     - 23.95 um plate, strip contact, local strap
   * - VSS
     - 66.97 fF
     - 8.56 fF
   * - RST
     - 1.41 fF
     - 0.22 fF
   * - og2
     - 2.00 fF
     - 0.03 fF
   * - all
     - 70.38 fF
     - 8.80 fF

The capacitor is 23.95 um square, 1163.0 fF by the kit's model at typical,
so that the drawn RAMP keeps the 1171.5 fF that it had with the 23.3 um plate
(1171.8 fF now). The schematic then holds 99.2% of the drawn core's RAMP
capacitance, against 94.0% before. ``signoff run signoff/bt_core.toml -j 2``
ends in SIGNOFF PASS with this layout (drc, lvs, pex, core_monotonic and
both layout faults, area 72,164 um^2).

5. Results
----------

The osc bench was run at tt on both netlists before and after the change
(``signoff sim signoff/bugle_tick.toml osc --corner tt -j 2``, with
``--schematic`` for the schematic). Its frequencies in MHz are below.

.. list-table::
   :header-rows: 1

   * - Point, code
     - Extracted, before
     - Schematic, before
     - Extracted, after
     - Schematic, after
   * - 0 C, 1.62 V, code 0
     - 2.8000
     - 2.9790
     - 2.8077
     - 2.8305
   * - 0 C, 1.62 V, code 127
     - 6.0624
     - 6.4598
     - 6.0792
     - 6.1438
   * - 0 C, 1.98 V, code 0
     - 2.8087
     - 2.9910
     - 2.8182
     - 2.8419
   * - 0 C, 1.98 V, code 127
     - 6.1035
     - 6.5120
     - 6.1236
     - 6.1931
   * - 85 C, 1.62 V, code 0
     - 2.7467
     - 2.9218
     - 2.7543
     - 2.7767
   * - 85 C, 1.62 V, code 127
     - 5.9528
     - 6.3407
     - 5.9694
     - 6.0314
   * - 85 C, 1.98 V, code 0
     - 2.7496
     - 2.9268
     - 2.7589
     - 2.7817
   * - 85 C, 1.98 V, code 127
     - 5.9821
     - 6.3761
     - 6.0023
     - 6.0652

The schematic now runs 0.81% to 0.84% faster than the extracted core at
code 0 and 1.04% to 1.13% faster at code 127, against 6.4% to 6.7% before.
The capacitance left explains about 0.76% of that. At code 127 the extracted
core's dead time is about 0.12 ns longer (6.47 ns against 6.35 ns at 0 C,
1.62 V), which adds about 0.15%.

The extracted core runs 0.28% to 0.34% faster than before, although its
RAMP capacitance is the same. The RST wiring coupled 1.4 fF into RAMP, so
the end of every reset pulse pulled RAMP about 1.5 mV lower (the bench's
ramp_min_mv at code 0, 0 C, 1.62 V went from -3.51 mV to -1.99 mV, and is
-2.03 mV on the schematic), and each ramp started that far below ground.
By the array's step of about 0.56% a code at tt, the extracted core's
nominal code there should move down by about half a code. No trim was run
on this layout alone. With the array of the design note on corner crossings
(section 2.4) as well, one trim at each corner at 27 C and 1.8 V ended on
codes 73 (tt), 107 (ss_cold) and 24 (ff_hot) on the schematic (``signoff
sim signoff/bugle_tick.toml trim --corner CORNER --samples 0 --schematic -j
2``) and on 74, 109 and 26 on the extracted core (the trims of the drift
runs in that note).
