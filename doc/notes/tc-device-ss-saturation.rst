TC device saturating at ss_cold
===============================

1. Symptom
----------

The whole sign-off run after the comparator rework failed trim_monotonic at
ss_cold (-17.4 LSB) while tt and ff_hot stepped cleanly, and the trim at
ss_cold reached code 127 at 3.727 MHz (-6.8%) with every mismatch sample
but one also at code 127. The array bench at ss_cold (0 C, 1.62 V) showed the
V-to-I current rising from 3.23 uA at code 0 to 4.35 uA near code 73 and
then barely moving (4.42 uA at code 127), with two dips of more than 15 LSB
on the way and ngspice falling back on gmin stepping at most codes.

2. Cause
--------

The TC device is nfet_01v8_lvt in triode with its gate at V_TC, about
0.59 V. At ss and 0 C its threshold is close to that, so at high codes,
where it carries more of V_R, it leaves triode and limits the current. The
V-to-I loop then has little gain left and the DC sweep lands on unsettled
points. This is the case of DR-3 in the design review at a lower overdrive
than planned, because V_TC was set to 1.2 VREF for a usable coefficient at
tt (the note on the TC device's bias).

3. Fix tried, and what is left
------------------------------

Widening the TC device from 5.5 um to 7 um made the array monotonic at
ss_cold (0.38 LSB smallest step, 5.89 uA at code 127) but moved the drift at
tt to -2.65%, outside its limit (the note on the drift attempts). 5.8 um gave
-15 LSB at ss_cold again. The device stays 5.5 um wide, tt keeps its drift
row, and trim_monotonic, trim_code, trim_reached, trim_accuracy and drift at
ss_cold stand on the pending list. The fix belongs to the corners step: a
gate bias for the TC device that keeps its overdrive above the largest
drain voltage at ss, 0 C without flattening its coefficient at tt.

The planted fault on the trim bits aims at trim_monotonic, which must pass at
every corner before the fault can show anything, so it stands on the
pending list too, and a second planted fault (the enable latch bypassed,
against last_pulse) shows a passing row turning into a failing one.
