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

2. Cause
--------

Magic's extraction puts 69.9 fF from RAMP to VSS (one lumped capacitor,
Cw51 in build/extracted/bt_core.spice), 6.0% of the 24 um by 24 um MIM
capacitor's 1.15 pF. The kit's model of sky130_fd_pr__cap_mim_m3_1 holds an
area term only, so the schematic had none of the top plate's fringe and
wiring capacitance. The other RAMP capacitors of the extracted core add
about 3.4 fF.

3. Fix
------

The MIM capacitor is drawn 23.3 um by 23.3 um (layout/bt_core.tcl,
ramp_cap, and xschem/bt_ramp.sch), sized so that its area term and the
perimeter share of the extracted capacitance add up to the 24 um capacitor's
area term: 2 s^2 + 70 fF * s / 24 um = 1152 fF gives s = 23.28 um. The
extraction of the new layout (``signoff extract signoff/bt_core.toml
bt_core``) gives 67.0 fF from RAMP to VSS and 70.4 fF on RAMP in all, so the
ramp sees 1,156 fF against the 1,152 fF it saw on the schematic before.

One trim at each corner, nominal, on the extracted core (``signoff sim`` of
the trim bench with bt_core's layout listed, 27 C, 1.8 V) then gave code 71
at tt (-0.14%), 105 at ss_cold (+0.36%) and 24 at ff_hot (+0.004%),
against 70, 104 and 20 on the old schematic.

The schematic of bt_core now runs about 6% faster than the drawn core. The
whole-circuit rows are judged on the extracted core, and signoff/bt_core.toml
judges the core's current, which the capacitor does not set.
