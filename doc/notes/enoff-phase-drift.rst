Enable falls off their planned phase
====================================

1. Symptom
----------

In the whole run of 2026-12-24 started 17:37 UTC, with bt_core on its
extracted netlist, the enoff bench stopped at ff_hot, 0 C, 1.98 V: "enable
fall 3 at phase 0.002, planned 0.5". last_pulse and pulses_after_disable
then had no value at that point, and the planned fault enable_bypasses_latch
could not be judged. The eleven other points gave last_pulse 99.996% or more
and no late pulse.

2. What the run shows
---------------------

The bench plans its five judged falls from one probe transient, on the
assumption that CLK_OUT rises at the same delays after every enable that
follows an earlier wake. The first CLK_OUT rise after each of the six
enables, read from the run's waveform, was 177.5, 193.4, 193.7, 130.4,
130.4 and 130.4 ns: from the fourth enable on, the first rise comes 63 ns
earlier, and the first period is 151 ns against 182 ns, while the later
periods are the same. At every other point of the run the six delays agree
within 2 ns after the first.

3. Cause, as far as it was followed
-----------------------------------

An early first comparator trip after enable, in some wakes and not in
others, shortens the first ramp. Which node carries the difference from one
disable to the next was not found; the falls before the fourth enable came
at phase 0.3, those before the second and third at other phases, so the
phase of the fall alone does not explain it.

4. Fix
------

Each judged wake now plans its own fall, in the same transient. From 0.8 us
after enable rises (1.2 us before the record lengths were cut, design note
"Transient step and solver", section 7), the next CLK_OUT rise sets a latch in the deck (two
B-source latches, so that an arming step that falls inside a high pulse
waits for the next rise), and the latch's edge, delayed by 0.1, 0.3, 0.5,
0.7 or 0.9 of the period through an ideal transmission line, ends enable.
The first transient now measures only the period. The post script's check
of each fall's phase is kept.

The bench at the failing point (``signoff sim signoff/bugle_tick.toml enoff
--corner ff_hot --at temp=0 --at vdd=1.98``, 2026-12-24 22:20 UTC, extracted
core) put the five falls at phases 0.103, 0.303, 0.503, 0.703 and 0.903, and
gave last_pulse 100% and no late pulse. A first version that set the latch
on CLK_OUT being high, not on its rise, put fall 1 at phase 0.451, since its
arming step fell inside a high pulse.
