Trim window centred by ratio
============================

The trim window (codes 8 to 119) must hold the worst mismatch sample at
ff_hot, which trims near the bottom of the code range, and at ss_cold, which
trims near the top. A code is about 0.48% of frequency at ff_hot's codes and
0.80% at ss_cold's, so equal distances in codes leave unequal margins. The
window is therefore centred by ratio: the number of fixed units is chosen so
that the margin in percent of frequency from the lowest nominal code to
code 8 equals the margin from the highest nominal code to code 119, over
ff_hot and ss_cold on both the schematic and the extracted core.

1. Symptom
----------

On the schematic the nominal codes were 9 at ff_hot and 97 at ss_cold, and
on the extracted core 24 and 105, because the drawn RAMP carried 67 fF that
the schematic lacked. A window centred on codes left the schematic's ff_hot
edge about 3 σ from its nominal code at the plan's 1% σ.

2. Margin
---------

The margin of a nominal code n is taken from the V-to-I currents of the trim
bench's DC sweep at 27 C and 1.8 V (currents.txt in each run folder), as
1 - I(8)/I(n) at ff_hot and I(119)/I(n) - 1 at ss_cold. The frequency
follows the current to within the dead time's share of the period. Adding
k fixed units moves every code up by k, so the margins for other counts
come from the same sweep with code 8 - k and code 119 - k.

3. Fix
------

RAMP's wiring in the drawn core is now local (note "Extracted RAMP
capacitance"), so the two netlists differ by one or two codes. The count of
fixed units went from 95 to 99, which the TC device's margin at the crossing
also asked for (note "Corner crossings"). The runs were::

    signoff sim signoff/bugle_tick.toml trim --corner ff_hot --samples 0 [--schematic]
    signoff sim signoff/bugle_tick.toml trim --corner ss_cold --samples 0 [--schematic]

on the tree with the chopped comparator's first cut, the trip latch and the
core of 99 fixed units. They gave the codes and margins below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Nominal code
     - Margin to the window's end
   * - ff_hot
     - schematic
     - 26
     - 7.95% to code 8
   * - ff_hot
     - extracted
     - 28
     - 8.81% to code 8
   * - ss_cold
     - schematic
     - 108
     - 9.48% to code 119
   * - ss_cold
     - extracted
     - 109
     - 8.59% to code 119

From the same sweeps the worst margins at each end are 7.54% and 9.52% with
98 fixed units, 7.95% and 8.59% with 99, and 8.35% and 7.66% with 100. The
count of 99 leaves the two ends within 0.64 points, less than one code. At
the mirror's 1.9% σ each end is about 4.2 σ from the nearest nominal code.
The mismatch runs of trim_code and trim_reached, on the schematic and on the
extracted core, are in the design review.

4. Mismatch runs
----------------

The table below gives the mismatch samples of both netlists with the final
comparator. The extracted figures are from the clean-clone CI run of
2026-12-25 started 21:02 UTC on commit 2686b4d. The schematic figures are
from one run of ``signoff sim signoff/bugle_tick.toml trim --schematic
--samples 10`` on the same circuits (commit 32a7ef0), which started at
21:58 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, nominal and samples
     - Schematic, nominal and samples
   * - ff_hot
     - 29; 24 to 31
     - 27; 22 to 27
   * - tt
     - 76; 73 to 78
     - 75; 71 to 75
   * - ss_cold
     - 110; 107 to 111
     - 108; 105 to 109

Every sample reached 4.000 MHz within 0.36% on both netlists, and the
duty cycle of the final transient stayed within 48.75% and 52.14%.
