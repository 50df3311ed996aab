Ramp reset cut short when hot
=============================

1. Symptom
----------

The osc run at tt (``signoff sim signoff/bugle_tick.toml osc --corner tt``)
left RAMP at 7 to 14 mV after reset at 85 C and 1.98 V, and the drift run
showed a 4.2% step in frequency between 1.62 V and 1.98 V at 85 C.

2. Cause
--------

The reset extension node HOLD is charged to VDD between resets and must be
emptied while CMP is high. At 85 C and 1.98 V the CMP pulse lasts only about
0.8 ns, and the 0.84 um discharge device pulled HOLD only to 0.67 V, so the
extension lasted 0.3 ns instead of about 2 ns and the switch released a ramp
that was not yet empty.

3. Fix
------

The discharge device is 4 um wide. In a transient at the same point, RAMP then
fell to about 1 mV and the extension lasted about 2.5 ns, and the drift run at
tt showed no supply step (-3.42% and -3.43% at 1.62 V and 1.98 V, 85 C).
