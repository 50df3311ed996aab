Start-up held on by its own pull-down
=====================================

1. Symptom
----------

In the first DC run of the V-to-I converter with the mirror and the trim
array (tt, code 74, 0 to 85 C), V_R settled at 0.85 V instead of 0.5 V and the
TC bias tap sat 0.23 V above VREF.

2. Cause
--------

The start-up sense node ISU is pulled up by a copy of I (I/4, about 1.2 uA)
and pulled down by a weak NMOS. That NMOS (W=0.42 L=8) had RUN on its gate and
sank about 12 uA, so ISU stayed low, the start-up PMOS devices stayed on and
kept pushing both follower gates up against the amplifiers.

3. Fix
------

The pull-down gate is on VREF, so it sinks tens of nA, with a minimum switch
gated by RUN in series. After the change V_R was within 11 mV of VREF at 0,
27 and 85 C in the same run, and later within 6 mV once the pairs were sized.
