TC bias loop phase margin
=========================

1. Symptom
----------

The first loop run (``signoff sim signoff/bugle_tick.toml loop --corner tt``)
gave 52.9 degrees at 0 C and 1.98 V, under the specification's 55 degrees.
The low values came from the TC bias loop, whose unity-gain frequency was
11 to 17 MHz.

2. Cause
--------

The TC bias amplifier only drives the gate of the TC device and the divider,
so its output pole sat close to the follower's pole. Its 50 fF compensation
capacitor was sized by analogy with the main loop, not from a run.

3. Fix
------

The compensation capacitor is a 12 um by 12 um MIM (about 0.29 pF). The same
run then gave 72.6 degrees or more for both loops at codes 0 and 127, with the
TC loop crossing at 2.2 to 4.8 MHz.
