Corner crossings
================

The sign-off corners pair slow devices with high resistors and capacitors at
0 C and 1.62 V, and fast devices with low ones at 85 C and 1.98 V. The
crossings that the specification's ranges also allow were run once, outside
CI, from the configuration signoff/crossings/crossings.toml, with every block
on its schematic::

    signoff sim signoff/crossings/crossings.toml BENCH -j 2

for BENCH in headroom, loop, powerdown, array, osc and wakeup. The corners
are below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ss_rclow
     - ss
     - low
     - 1.62 V
     - 0 C
   * - ff_rchigh
     - ff
     - high
     - 1.98 V
     - 85 C
   * - ss_hot
     - ss
     - high
     - 1.62 V
     - 85 C
   * - ff_cold_low
     - ff
     - low
     - 1.62 V
     - 0 C

1. Results
----------

The worst figure of each bench at each crossing is below, against the row
that the bench serves in the sign-off.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - ss_rclow
     - ff_rchigh
     - ss_hot
     - ff_cold_low
   * - loop, phase margin (55 deg or more), 12 um TC compensation
     - 71.3 deg
     - 73.3 deg
     - 73.1 deg
     - 72.4 deg
   * - loop, phase margin, 8 um TC compensation (see 2.3)
     - 60.5 deg
     - 63.4 deg
     - 63.5 deg
     - 61.4 deg
   * - loop, phase margin, 16.8 um TC device (see 2.4)
     - 60.3 deg
     - 63.2 deg
     - 63.3 deg
     - 61.1 deg
   * - powerdown (100 nA or less)
     - 0.14 nA
     - 64.8 nA
     - 2.1 nA
     - 0.68 nA
   * - array, smallest step (0.1 LSB or more)
     - 0.47 LSB
     - 0.45 LSB
     - 0.45 LSB
     - 0.45 LSB (rerun, see 2.2)
   * - osc, duty (45 to 55%)
     - 50.02%
     - 50.00%
     - 50.02%
     - 50.01%
   * - wakeup (2 us or less)
     - 0.95 us
     - 1.27 us
     - 1.41 us
     - 0.85 us
   * - headroom, saturation (50 mV or more)
     - -14.3 mV (61.5 mV without the comparator's tail cascodes)
     - 77.7 mV
     - 63.8 mV
     - 57.8 mV
   * - headroom, TC triode margin (0 mV or more)
     - -6.7 mV
     - 155.4 mV
     - 101.2 mV
     - 68.4 mV
   * - headroom, TC triode margin, 99 fixed units and 16.8 um TC device
       (see 2.4)
     - 3.32 mV
     - 159.2 mV
     - 106.5 mV
     - 73.8 mV
   * - headroom, saturation, the same tree
     - 61.3 mV
     - 59.6 mV
     - 63.0 mV
     - 57.7 mV

The osc bench also shows that 4.000 MHz stays inside the code range at
every crossing: code 0 gives 2.19 to 3.67 MHz and code 127 gives 4.77 to
7.97 MHz.

2. Findings
-----------

2.1 Slow devices with low resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_rclow, code 127 draws the most current of any case (8.8 uA), and two
margins were lost there. The comparator's tail cascode (xcmp.xmtailc1) had
-14.3 mV of V_DS - V_DSAT, and the TC device's triode margin was -6.7 mV.
The oscillator still runs with a 50% duty at that crossing, and code 127 is
far above any trim code (ss_rclow trims near code 60 by the osc figures).

The comparator has since lost its tail cascodes (the note on the
comparator's tail headroom). The headroom bench at ss_rclow, run again on
the schematic (``signoff sim signoff/crossings/crossings.toml headroom
--corner ss_rclow``), gave 61.5 mV as the saturation figure (the mirror's
input device) and 164 to 296 mV for the comparator's tail unit. The TC
device's triode margin was still -6.66 mV, and section 2.4 gives its mend.

2.2 Fast devices, cold, low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first array run at ff_cold_low gave a smallest step of -96 LSB. That run
was made before the DC benches gained their operating-point guess (the note
on false steps in the DC sweeps). The rerun with the guess gave 0.452 LSB (``signoff sim
signoff/crossings/crossings.toml array --corner ff_cold_low``).

2.3 Loop after the TC compensation change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TC amplifier's compensation capacitor went from 12 um to 8 um square for
start-up (the note on start-up after a supply ramp on the extracted core).
The loop bench was run again at the four crossings on the schematic on
2026-12-25 at 01:40 UTC (``signoff sim signoff/crossings/crossings.toml loop
-j 1``). The TC loop's margin fell to 60.5 deg at worst (ss_rclow), against
55; the main loop's stayed at 71.9 deg or more. The other benches were not
run again after the change.

2.4 TC device's triode margin at ss_rclow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_rclow and code 127 the TC device had 588.5 mV of V_GS, a V_T of
499.3 mV and 47.9 mV of V_DS (the headroom bench's operating point table),
so its overdrive of 89.2 mV was 6.7 mV short of 2 V_DS. Three ways to mend
it were weighed by arithmetic before any run.

- A larger share of VREF on the gate raises the overdrive and lowers the
  device's resistance. About 2.3 mV more gate would do, but the device is
  biased near its zero-coefficient point, where its coefficient moves
  fastest with overdrive, so this lever loses the most compensation for each
  millivolt of margin. The divider's equal units also step coarsely: the
  nearest ratio above 12 to 10 with so few units is 11 to 9, about 11 mV more
  gate.
- A wider TC device lowers its share of R at every code, the trim codes
  included, so its compensation falls in proportion to the width.
- More fixed units raise the string's share of V_R at code 127 alone. The
  trimmed resistance at each corner is set by the capacitor, so every trim
  code moves up by one for each unit while the trimmed string and TC device
  stay the same resistors, and the drift does not change to first order.
  The cost is the window: each unit takes one code from the top of it, and
  at ss_cold a code is 0.8% of frequency.

The headroom bench at ss_rclow on the schematic (``signoff sim
signoff/crossings/crossings.toml headroom --corner ss_rclow -j 2``) gave
the margins below for the fixed units and TC widths that were tried. Each
was built with ``make trim-array netlists`` from the generator's sizes.

.. list-table::
   :header-rows: 1

   * - Fixed units
     - TC device width
     - TC triode margin at ss_rclow
   * - 95
     - 16 um
     - -6.66 mV
   * - 95
     - 16.8 um
     - -0.90 mV
   * - 97
     - 16.8 um
     - +1.26 mV
   * - 99
     - 16 um
     - -2.09 mV
   * - 99
     - 16.4 um
     - +0.70 mV
   * - 99
     - 16.8 um (chosen)
     - +3.32 mV
   * - 100
     - 16 um
     - -1.02 mV
   * - 100
     - 16.4 um
     - +1.72 mV
   * - 101
     - 16 um
     - +0.02 mV

Each fixed unit gains about 1.1 mV and each 1% of width about 1.15 mV. The
tcblock bench at tt, 1.62 V (``signoff sim signoff/bugle_tick.toml tcblock
--corner tt --at temp=27,85 --at vdd=1.62 --schematic -j 2``) put the cost
of 5% more width at 0.004% (code 8) and 0.017% (code 119) of the current's
fall from 27 to 85 C, against -1.388% and -1.444% with 95 units and 16 um.
Fixed units alone would need 101 or more, six codes of the window, for no
margin to spare.

The array now has 99 fixed units and a TC device of 16.8 um by 2 um, and
``signoff run signoff/bt_core.toml -j 2`` ends in SIGNOFF PASS with it (area
72,281 um^2). The nominal codes moved up by three to four. The drift runs
below trimmed the extracted core at 27 C and 1.8 V to codes 74 (tt), 109
(ss_cold) and 26 (ff_hot), which leaves ten codes, or 8% of frequency, above
ss_cold and eighteen codes, or 8.1%, below ff_hot. One trim at each corner
on the schematic (``signoff sim signoff/bugle_tick.toml trim --corner CORNER
--samples 0 --schematic -j 2``) ended on codes 73 (tt, +0.006%), 107
(ss_cold, -0.29%) and 24 (ff_hot, +0.15%), so the schematic's nominal codes
lie one or two codes below the extracted core's, against eight to fifteen
before the RAMP change.

The drift at each corner's worst point (85 C, 1.62 V) on the extracted core,
from ``signoff sim signoff/bugle_tick.toml drift --corner CORNER --at temp=85
--at vdd=1.62 -j 2``, is below. The middle column is the tree with the RAMP
wiring change of the note on the extracted RAMP capacitance and the old
array, the last column adds the new array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before both (code)
     - RAMP change alone (code)
     - RAMP change and new array (code)
   * - tt
     - -1.7765% (71)
     - -1.8036% (71)
     - -1.8139% (74)
   * - ss_cold
     - -1.7772% (105)
     - -1.8005% (105)
     - -1.8300% (109)
   * - ff_hot
     - not recorded
     - -1.5250% (22)
     - -1.5295% (26)

The first column comes from the clean-clone CI run of 2026-12-25 started
15:50 UTC on commit db50561 (ss_cold) and from the drift point of section
7.7 of the note on the transient step and solver (tt). The array costs
0.010% at tt, 0.030% at ss_cold and 0.005% at ff_hot. The RAMP change costs
about 0.025% at tt and ss_cold, because the 1.4 fF from RST to RAMP that it
removed pulled every ramp's start down in proportion to VDD, which raised
the frequency at 1.62 V a little.

The other rows that the change touches were run again. On the extracted core
the tc_triode_margin row (``signoff sim signoff/bugle_tick.toml headroom
--corner CORNER -j 2``) is 24.7 mV at worst (ss_cold, 0 C, 1.62 V), against
17.8 mV in the CI run, with 50.9 mV at tt and 73.4 mV at ff_hot, and
saturation is 57.7 mV at worst. Ten mismatch samples at ss_cold, 0 C, 1.62 V
(``--samples 10``) give 12.6 to 31.6 mV, so the rule of V_GS - V_T >= 2 V_DS
at code 127 holds in each of them. At ss_rclow it does not: ten samples
(``signoff sim signoff/crossings/crossings.toml headroom --corner ss_rclow
--samples 10 -j 2``) give -13.2 to +20.9 mV, four of them below zero.
Holding all ten there would take about 17 mV more, or about 15% more width,
whose drift cost at ss_cold is near 0.1% by the figures above (an estimate,
not a run), so it was not done. The loop phase margin on the extracted core
is 62.3 deg at worst (ff_hot, 85 C, 1.98 V, ``signoff sim
signoff/bugle_tick.toml loop --corner CORNER -j 2``), and the array's
smallest step is 0.462 LSB at tt, 0.466 LSB at ss_cold and 0.464 LSB at
ff_hot, and 0.415 LSB at worst over ten mismatch samples at each corner
(``signoff sim signoff/bugle_tick.toml array --corner CORNER -j 2``). Code 0
is now four units slower, and wake-up at ss_cold, 0 C, 1.62 V takes 1.373 us
against 1.353 us in the CI run (``signoff sim signoff/bugle_tick.toml wakeup
--corner ss_cold --at temp=0 --at vdd=1.62 -j 2``). The other points of the
wakeup row, and the startup, enoff, supply, powerdown, osc, noise and model
benches, were not run after the change.

3. The crossing as a project row
--------------------------------

A project row names its corners with the key corners, which narrows the
configuration's own list where the specification names fewer (``signoff
help spec``). The corners of signoff/bugle_tick.toml come from its locked
limits file. A [[corner]] of the project's own passes ``signoff validate``,
but every row without a corners list would then run at ss_rclow too, the
locked trim, drift, wakeup and enoff rows among them, which adds about a
third to a whole run that is already over its aim of 240 core-minutes. A
configuration of its own in signoff/ would need a locked limits file of its
name. The case therefore stays a run of signoff/crossings/crossings.toml,
recorded here, and is not a row.
