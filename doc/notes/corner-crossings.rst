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
device's triode margin is still -6.66 mV; it is not mended and stays in the
pending list as crossing_ss_rclow_headroom.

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
