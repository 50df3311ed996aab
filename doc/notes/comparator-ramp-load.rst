Comparator load on RAMP
=======================

1. Symptom
----------

The drift bench at tt, after a trim at 27 C and 1.8 V, gave -1.0% at 0 C and
-3.4% at 85 C with the first comparator, whose input pair was pfet_01v8
W=192 L=0.2.

2. Cause
--------

The pair's gate hangs on RAMP. While RAMP climbs through the comparator's
input range the RAMP-side device leaves triode and then shares the tail with
the reference side, so its gate charge changes, and how much it changes
follows the threshold and kT/q. A block bench of the comparator alone (tt,
RAMP driven at the oscillator's slope of 4 V/us from 0 to 0.5 V, charge
integrated over the ramp) showed 0.17, 0.23 and 0.42 uA of mean gate current
at 0, 27 and 85 C. The mirror gives RAMP about 5.4 uA, so the load moved by
4.6% of the charging current over the range.

3. Fix
------

The pair is now pfet_01v8_lvt W=4 L=0.5. In the same block bench it draws
23, 27 and 34 nA at 0, 27 and 85 C, 0.2% of the charging current over the
range, with 0.9 to 1.4 ns of delay. Two other sizes were tried on the way and
dropped:

- pfet_01v8 W=24 L=0.5 drew 28 to 32 nA, but in the headroom bench at
  ss_cold, 1.62 V and code 127 its higher source-gate voltage left the tail
  cascode 226 mV short of saturation (the first cut had 5.7 mV).
- pfet_01v8_lvt W=24 L=0.5 passed the headroom bench with 80 mV to spare
  but drew 0.14 to 0.22 uA, nearly as much change as the first cut.

The smaller gate gives a larger offset. The offset is trimmed out at 27 C
with everything else; its drift is left to the mismatch runs of the next
step.
