Trim bench stopped by a comparator offset
=========================================

1. Symptom
----------

In the whole sign-off run after the comparator rework, 6 of the 30 mismatch
trims (samples 2 and 3 at each corner) stopped with "no ramp crossing of
0.5 V after skipping 6", so trim_code and trim_reached had no figure there.

2. Cause
--------

The trim command predicts its first code from a dead time measured from the
ramp's crossing of VREF to the release of the reset. The new comparator's
small input pair has a larger offset, and a sample whose comparator trips
some millivolts low turns the ramp before it ever reaches 0.5 V. The
oscillator ran; the measurement had no crossing to start from.

3. Fix
------

The trim command takes the dead time from VREF or from 95% of the ramp's
peak in the second half of the record, whichever is lower. The dead time
only sets the first guess of the search, which then steps until the error
changes sign. A trim at tt with three samples (``signoff sim
signoff/bugle_tick.toml trim --corner tt --samples 3``, run before the last
change to the comparator's second stage) then ran all three, with codes 50
to 65. The whole run's figures are in the README.
