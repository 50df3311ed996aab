Amplifier headroom at 1.62 V
============================

1. Symptom
----------

The first headroom run (``signoff sim signoff/bugle_tick.toml headroom
--corner tt``) gave -0.1 mV of V_DS - V_DSAT for the OTA tail at 0 C and
1.62 V, and 45 mV for the output-side device of the TC bias pair at 85 C and
1.62 V, against the 50 mV of the saturation row.

2. Cause
--------

The pfet_01v8 pairs at L = 0.5 um need about 1 V of V_SG at 0 C, which lifts
the tail node to within 0.1 V of a 1.62 V supply. The narrow TC follower
(W = 2 um) ran in moderate inversion, so the TC amplifier output sat high and
left the pair device little V_SD at 85 C.

3. Fix
------

Both pairs use L = 0.35 um, and the TC follower is 40 um wide so it runs in
weak inversion. The same run then gave 54 mV or more for every listed device
at the four supply and temperature points of the typical corner. The slow and
fast corners are tighter and are tracked by the saturation row.
