Mismatch budget
===============

Mismatch moves the trim code that reaches 4.000 MHz, and the trim window
(codes 8 to 119) must hold the worst of ten samples at every corner. The
nominal codes of ff_hot and ss_cold sit 84 codes apart, which leaves about
12 codes on each side, about 5% of frequency at ff_hot, where a code is
about 0.45%. The plan gives mismatch 1% sigma of frequency from every term
together. The terms as sized now are below, each from the kit's matching
figures or the run named beside it.

.. list-table::
   :header-rows: 1

   * - Term
     - Sizing
     - Sigma of frequency
     - Source
   * - Comparator, whole input-referred offset
     - pfet_01v8_lvt pair W=4 L=0.5, lvt loads and copies of 1 um fingers
     - 4.4% (22.1 mV)
     - comparator bench, 20 samples at tt (the note on the comparator's
       offset)
   * - Mirror ratio, input to RAMP
     - four pfet_01v8_lvt units W=5 L=4 a side
     - about 1.9%
     - the kit's 10.9 mV um for pfet_01v8_lvt, design review DR-9
   * - OTA offset
     - pfet_01v8 pair W=160 L=0.35
     - about 0.2% (1.1 mV)
     - the kit's 5.9 mV um for pfet_01v8
   * - TC-bias amplifier offset
     - pfet_01v8 pair W=80 L=0.35
     - under 0.1%
     - 1.6 mV on V_TC, with the TC device near 5% of R
   * - TC device and string
     - W=16 L=2, 222 units of three segments
     - about 0.1%
     - the kit's head and body coefficients
   * - Sum
     -
     - about 4.8%
     -

The budget of 1% sigma is missed by the comparator, and its offset is fixed
at 27 C by the trim but not inside the window. The attempts on it are
recorded in the note on the comparator's offset (a threshold replica in the
second stage, five input stages tried in block runs, a larger second stage).
One attempt on the mirror was made as well: input and RAMP units of W=10
L=8 (80 um^2, about 1% sigma of ratio). It left the comparator's and the
logic's W=5 L=4 bias units about 10% above their share of current, and the
comparator's tail cascode then missed the saturation row at ss_cold (22 mV
at 0 C, 1.62 V), so the units were returned to W=5 L=4.

The fix that remains is to chop the comparator by the divider's phase, so
that its offset cancels over the two ramps of one output period, as the
comparator note proposes. The mismatch figures of trim_code and trim_reached
over ten samples at each corner are in the README's results.

On the extracted core
---------------------

In the whole run of 2026-12-24 started 17:37 UTC, with bt_core on its
extracted netlist, the thirty mismatch trims landed on codes 99 to 113
(ss_cold), 64 to 82 (tt) and 15 to 39 (ff_hot), all inside the window, and
within -0.39% and +0.39% of 4.000 MHz. The extracted core holds one device a
finger, so its mismatch draws are not those of the schematic run, where
ff_hot's sample 1 needed code 1; these thirty draws fell inside the window,
but the budget of 1% sigma is still not met by the comparator's offset.
