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

3. Cause, as far as it was followed
-----------------------------------

The TC-bias loop and the mirror bias come up together: the bias current
that charges the TC amplifier's compensation capacitor comes from the
mirror, whose gate PBIAS follows the core current, which the TC device's
gate sets. The extracted core adds 225 fF on ITAIL, 120 fF on ITC and
161 fF on the OTA's output node, which slows this bootstrap most where the
currents are smallest, at ss, 0 C and 1.62 V. That the slow net is VTAP was
read from the waveform; which capacitor limits it was not measured.

4. Fix
------

None yet. The candidates are a stronger start-up current into the TC-bias
amplifier while VTAP is low, or a pre-bias of the tap at enable. The row
stays in the pending list with its figure.
