Drift after trim: attempts
==========================

The drift row (+-2% after a trim at 27 C and 1.8 V, over 0 to 85 C and 1.62
to 1.98 V) and its stretch (+-1%) are judged by the drift command bench. Each
attempt below was run with ``signoff sim signoff/bugle_tick.toml drift
--corner tt --at temp=0,85 --at vdd=1.62,1.98 --samples 0`` (some with more
points, as said), on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 44 25 25

   * - No.
     - Change
     - Worst drift at tt
     - Result
   * - 1
     - First cut: comparator pair pfet_01v8 W=192 L=0.2.
     - -3.4% (85 C); -1.0% at 0 C (1.8 V, earlier session)
     - drift missed; cause in the note on the comparator's load on RAMP
   * - 2
     - Comparator pair pfet_01v8 W=24 L=0.5 (a block-bench trial, run with
       0, 27, 55 and 85 C by 1.62, 1.8 and 1.98 V).
     - -1.81% (85 C, 1.98 V)
     - drift met at tt; stretch missed; the pair failed the headroom bench at
       ss_cold, so the pair became pfet_01v8_lvt W=4 L=0.5
   * - 3
     - Comparator second stage with longer devices and lvt loads (the note on
       the comparator's trip point against supply).
     - -1.77% (0 C, 1.98 V)
     - drift met at tt; stretch missed
   * - 4
     - TC device widened from 5.5 um to 7 um, then to 5.8 um, to tilt the
       curve (attempt 3 has its low end at 0 C).
     - 7 um: -2.65% (85 C, 1.98 V); 5.8 um: -1.79% (85 C, 1.98 V)
     - no gain; the TC device stays 5.5 um wide
   * - 5
     - Trim units of three 2.85 um by 0.52 um segments (head 56%), TC device
       16 um by 2 um, 95 fixed units, comparator with a threshold replica
       (run: whole sign-off of 2026-12-24 started 14:50 UTC, drift at every
       corner and point).
     - -1.80% (85 C, 1.62 V); ss_cold -1.79% to +0.57%, ff_hot -1.49% to
       +0.64%
     - drift met at every corner on the schematic; stretch missed

After attempt 5, what is left is the string's own coefficient, a nearly
linear fall of about 1.4% from 27 to 85 C at every corner, which the TC
device no longer cancels because it is kept in triode at ss, 0 C. Before
it, what was left at tt was mostly curvature: after attempt 3, 0 C and 85 C both
sit 0.6 to 1.8% below 27 C, so no linear tilt brings both ends inside +-1%.
The 7 um trial also shows how steep the drift is against the TC device's
share: 1.5 um of width moved the 0 C end by +1.8% and the 85 C end by
-1.2%, which is why the drift rows at ss_cold and ff_hot are far off. The
stretch row stays on the pending list with its best figure from the whole
run, and the drift row at the corners goes with the TC bias rework of the
next step (the note on the TC device at ss_cold).
