Comparator trip point against supply
====================================

1. Symptom
----------

With the smaller input pair of the note on the comparator's load on RAMP, the
drift bench at tt moved -0.84% from 1.62 to 1.98 V at 27 C, and the drift row
was met by 0.19% only (run: signoff sim drift, tt, 0/27/55/85 C by
1.62/1.8/1.98 V).

2. Cause
--------

The second stage copied the diode loads 0.75 times with L = 0.25 um
devices into a PMOS mirror of L = 0.5 um. OUTN has to fall to the output
inverter's threshold, which follows VDD, while the mirror's gate sits one
source-gate voltage below VDD, so the two copies run at different
drain voltages. With short devices the current error from that difference
needs an input step to balance, and that step follows VDD. A DC sweep of the
comparator alone (tt, 27 C) put the trip point at 486.5 mV at 1.62 V and
494.3 mV at 1.98 V, a 7.8 mV shift, which is 1.6% of the ramp's swing.

3. Fix
------

The loads and copies are L = 0.5 um nfet_01v8_lvt (W = 2 um loads, W = 1.5 um
copies, the same 0.75 ratio) and the PMOS mirror is W = 1 um, L = 1 um. In
the same DC sweep the trip point moves 4.8 mV from 1.62 to 1.98 V. The lvt
loads keep the drains of the input pair low enough for it to stay saturated
at ff, 85 C, which the headroom bench showed failing (-24 mV) with nfet_01v8
loads. The block bench gives 2.6 to 2.8 ns of delay over 0 to 85 C.

A copy ratio of 1.5 was tried first: 4.8 to 5.6 mV of shift with 1.2 to
1.7 ns of delay, but 9 uA more supply current at the same bias, so the ratio
stayed at 0.75.

The drift at tt with this comparator is in the results table of the README.
