res_high_po segment at its minimum length
=========================================

Each trim unit is three res_high_po segments of 2.85 um by 0.52 um in series.
The segments are 0.02 um longer than the kit's minimum, because a segment at
the minimum fails Magic's full rule set.

1. Symptom
----------

A trial build of bt_core with segments of 2.85 um by 0.5 um failed the drc
check of signoff on every segment, with Magic's rule P+poly.1a (xhrpoly
resistor width < 0.35 um). The kit's KLayout deck reported nothing there. LVS
of the same trial build matched.

2. Cause
--------

The PDK's Magic generator for res_high_po_2p85 at l = 0.5, its own minimum,
draws a resistor body that Magic's full rule set measures as shorter than
0.35 um. A single generated segment, checked alone in Magic with the full
rules, shows the same.

=============== ================================
Segment length  Errors in Magic's full rules
=============== ================================
0.50 um         1, P+poly.1a
0.51 um         0
0.52 um         0
=============== ================================

3. Fix
------

The schematic and the layout script both use 0.52 um segments. They must
change together, because LVS holds the summed length of a string to 1% of the
schematic's. The drawn core with 0.52 um segments passes drc in both decks
and matches in LVS.
