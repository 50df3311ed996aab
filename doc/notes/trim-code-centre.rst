Typical trim code off centre
============================

1. Symptom
----------

The first trim at tt (``signoff sim signoff/bugle_tick.toml trim --corner tt
--samples 0``) landed on code 91 instead of about 74, which leaves too little
range for the slow corner.

2. Cause
--------

The dead time came out at 5.6 ns rather than the 5 ns assumed, the comparator
pair adds about 0.1 pF to the ramp node, and the TC bias amplifier's offset
makes the TC device about 10% more resistive than planned.

3. Fix
------

The array has 77 fixed units instead of 94. The drift run that followed
trimmed tt to code 74 and 75.
