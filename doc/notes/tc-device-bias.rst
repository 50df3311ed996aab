TC device bias
==============

1. Symptom
----------

A DC run of the trim array alone (tt, ideal V_TC, 0, 27 and 85 C) showed that
an nfet_01v8_lvt in triode with 0.65 V on its gate changes its resistance by
less than 1% from 0 to 85 C, so it cancels nothing. The plan had assumed a
clear negative coefficient at that bias. In the whole loop, at code 127, the
same device had 0.13 to 0.22 V across it, which is no longer deep triode.

2. Cause
--------

At about 0.65 V the device sits near its zero-temperature-coefficient point,
where the falling threshold and the falling mobility cancel. A negative
coefficient needs less overdrive, and then the voltage across the device at
high codes, where its share of R is largest, is close to its overdrive.

3. Fix
------

V_TC is 1.2 VREF (a 10 to 2 divider), about 0.59 V with the bias amplifier's
offset, and the device is 5.5 um by 2 um, about 17% of R at the typical trim
code. Its non-linearity at high codes moves the trim code but is trimmed out.
The drift that remains is tracked by the drift row. Its bias is not final:
the corners still have to be balanced.
