Comparator tail headroom
========================

1. Symptom
----------

The saturation row missed in the whole run of 2026-12-24 14:50 UTC
(schematic): 43.4 mV at ss_cold, 0 C, 1.62 V, code 127, on the comparator's
tail cascode xcmp.xmtailc1, against 50 mV. At the crossing of ss with low
resistors and capacitors the same device had -14.3 mV (the note on corner
crossings). Every other device had 54 mV or more.

2. Cause
--------

Each of the nine tail units (pfet_01v8_lvt W=5 L=4) had its own cascode
(W=5 L=1) biased from PCAS, the mirror's cascode bias. The cascode's V_DS is
PCAS + V_SG of the cascode - (RAMP + V_SG of the pair). At code 127 the bias
current is at its highest, so PCAS sits lower and the pair's V_SG is larger:
the headroom bench gave 204 mV at code 0 and 43.4 mV at code 127 at
ss_cold, 0 C, 1.62 V. The tail unit itself had 54.3 mV there, so the two
devices together had about 100 mV of margin, too little to give both 50 mV.

3. Fix
------

The cascodes are gone: the nine units drain straight into the tail node,
and bt_comparator loses its PCAS port. The cascode held the tail current
against the tail node's voltage, but that current follows the trim code
anyway (it comes from the same bias, 2.2 times larger at code 127 than at
code 0), and the trip point is set by the pair's balance, not by the tail
current. The headroom bench (``signoff sim signoff/bugle_tick.toml headroom
--corner ss_cold``, schematic) then gave 208 to 333 mV for the tail unit at
0 C, 1.62 V, and 58.98 mV as the row's figure (the mirror's input device
xmirror.xmmi1 is now the smallest).

The comparator bench at tt (``signoff sim signoff/bugle_tick.toml comparator
--corner tt --at temp=0,85 --at vdd=1.62,1.98``) gave:

.. list-table::
   :header-rows: 1

   * - Point
     - Trip point, 1.62 / 1.98 V
     - Delay, 1.62 / 1.98 V
     - Delay before
   * - 0 C
     - 498.35 / 498.13 mV
     - 3.69 / 3.51 ns
     - 3.76 / 3.59 ns
   * - 85 C
     - 497.85 / 497.45 mV
     - 3.54 / 3.40 ns
     - 3.60 / 3.46 ns

The trip point moves 0.22 mV (0 C) and 0.40 mV (85 C) from 1.62 to 1.98 V,
as before, and the delay is 0.06 ns shorter. The offset was not measured
again; the pair, loads, copies and mirror are unchanged.
