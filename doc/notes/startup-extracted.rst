Start-up after a supply ramp on the extracted core
==================================================

1. Symptom
----------

In the whole run of 2026-12-24 started 17:37 UTC, with bt_core on its
extracted netlist, the startup and startup_clock rows gave 3.34 us at
ss_cold, 0 C, 1.62 V against 2 us. Every other corner and point gave 0.21 to
0.51 us, and the schematic gave 0.51 us at worst in the run of 14:50 UTC.

2. What the run shows
---------------------

The run deck of that point was run again by hand in its folder with more
nets saved (VDD ramps from 0 to 1.62 V in 10 us, enable tied to VDD, code
64, RAMP starting at 0.8 V). CLK_OUT rose once at 7.78 us, during the ramp,
and next at 12.66 us. When the ramp ended at 10 us, V_R was at 0.478 V, but
the TC-bias tap VTAP was at 0.285 V and rose slowly to its 0.490 V by
12.8 us, and PBIAS sat at VDD - 0.55 V against VDD - 0.77 V when settled. The
ramp in that time took about 1.6 us to reach VREF (RAMP 0.235 V at 9.6 us,
0.488 V at 11.2 us). From 12.8 us on, every net held its settled value.

3. Cause
--------

The same point was run again by hand on 2026-12-24 at 21:40 UTC, in a copy
of that run folder, with more nets saved. The TC device sits in series at
the foot of the trim string, so while its gate VTC is low the string carries
almost no current: at 10.0 us the supply drew 2.1 uA against 32 uA settled,
PBIAS sat 0.57 V below VDD against 0.77 V settled, and the TC amplifier's
tail ITC carried a few tens of nA. Its output og2 then rose at about
0.1 V/us (0.767 V at 10 us, 1.069 V at 13 us), and VTC and VTAP with it.
The start-up kick, which pulls og and og2 up while the sense node ISU is
low, had already let go at 9.3 us: ISU rises as soon as the mirror's copy
of the core current exceeds the tens of nA of its pull-down (design note
"Start-up held on by its own pull-down"), and at 9.0 us it was already at
0.51 V. The extracted core adds capacitance to og2 and ITC, so the
bootstrap that the schematic finishes in 0.5 us took 2.7 us here.

4. Attempts
-----------

Each attempt edited the extracted netlist of that run folder (cells.spice)
and ran its deck by hand; the figure is clock_settle_us as startup_post.py
computes it, at ss_cold, 0 C, 1.62 V.

1. A stronger kick: the two kick devices W=2 L=0.5 in place of W=0.42 L=1,
   and their supply switch W=2. Result 3.306 us, no better: ISU still turns
   the kick off at 9.3 us, before VDD has ended its ramp.
2. A 300 kOhm resistor across the TC device, so that the string keeps a
   third of its current while VTC is low. Result 0.603 us. Not taken: it
   puts a device inside the drawn trim array and a second current path in
   series with the trim code.
3. A smaller compensation capacitor on og2, the TC amplifier's output. Its
   12 um square MIM (design note "TC bias loop phase margin") was sized for
   phase margin with no start-up case. Results: 6 um 0.400 us, 8 um
   0.555 us, 9 um 0.499 us. The loop deck, run by hand on the twelve loop
   folders of the same whole run with the MIM edited, gave a TC loop phase
   margin of 62.8 degrees at worst with 8 um (ff_hot, 85 C, 1.98 V, code
   127), against 69.7 degrees with 12 um; the main loop did not move
   (66.6 degrees), and the specification asks 55.

5. Fix
------

Attempt 3 with 8 um: the MIM on og2 is 8 um square in bt_vtoi.sch and in the
layout script (tc_comp_cap). 8 um rather than 9 um leaves the start-up
further from the 12 um that failed. The figures after the change are in
section 6.

6. Figures after the change
---------------------------

In the whole run of 2026-12-24 started 23:13 UTC (``signoff run
signoff/bugle_tick.toml``, extracted core, 8 um MIM on og2), clock_settle_us
at the twelve points was 0.3353 to 0.5613 us at ss_cold (0 C, 1.62 V:
0.5233 us; worst 85 C, 1.98 V), 0.3837 to 0.4703 us at tt and 0.2079 to
0.3019 us at ff_hot, against 2 us. The startup and startup_clock rows hold,
and have left the pending list. In the same run the loop bench gave a TC
loop phase margin of 62.3 degrees at worst (ff_hot, 85 C, 1.98 V, code 127)
and a main loop margin of 66.6 degrees, against 55.
