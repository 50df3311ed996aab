Slow first clock edge after enable
==================================

1. Symptom
----------

The first wake-up run (``signoff sim signoff/bugle_tick.toml wakeup --corner
tt``) gave 3.2 to 3.6 us at 0 C against the 2 us of the wake-up row. The first
CLK_OUT edge came 2.9 us after enable.

2. Cause
--------

In power-down the start-up sense node ISU was pulled to VDD. After enable only
the weak pull-down (tens of nA, less when cold) could bring it low, so the
start-up kick began about 2.5 us late.

3. Fix
------

ISU is now held low in power-down, and the start-up PMOS devices are fed
through a switch that is open in power-down, so no current flows while
disabled and the kick starts at the enable edge. The same run then gave 0.57
to 1.08 us.
