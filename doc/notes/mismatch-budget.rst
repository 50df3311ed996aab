Mismatch budget
===============

Mismatch moves the trim code that reaches 4.000 MHz, and the trim window
(codes 8 to 119) must hold the worst of ten samples at every corner. The
window is centred by ratio, with about 8% of frequency from the nearest
nominal code to either end (note "Trim window centred by ratio"). The plan
gives mismatch 1% σ of frequency from every term together.

1. Terms
--------

The comparator is chopped on PH, so its offset lengthens one ramp of an
output period and shortens the other. The frequency keeps only the mean of
the two phases' trip points, and the duty cycle carries the offset. The
other terms set the current into RAMP. The table below gives each term as
measured in this step. The comparator's figures are from the comparator
bench with 20 samples at tt (``signoff sim signoff/bugle_tick.toml
comparator --corner tt --samples 20``, note "Comparator offset, supply and
temperature"). The others are from the ten mismatch samples of each corner
in the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit
2686b4d, read from each trim's DC sweep of the current into RAMP and its
first transient, both at code 64 (python/bugle_tick/budget.py).

.. list-table::
   :header-rows: 1

   * - Term
     - Sizing
     - σ, tt / ss_cold / ff_hot
   * - Comparator offset, each phase
     - pfet_01v8_lvt pair W=4 L=0.5, NMOS loads and copies of 1.5 um
       fingers at L=1.5
     - 14.74 mV (phase 0), 14.75 mV (phase 1), tt only
   * - Comparator offset left in the period (mean of the phases)
     - chopped on PH
     - 0.011 mV, about 0.002% of frequency, tt only
   * - Current into RAMP (OTA, TC bias amplifier, TC device, string and
       mirror)
     - mirror units W=5 L=4, OTA pair W=160 L=0.35, TC device 16.8/2
     - 0.955% / 1.064% / 0.854%
   * - Frequency per unit of that current (comparator, capacitor, reset)
     - as above
     - 0.108% / 0.112% / 0.108%
   * - Frequency before trim, whole
     -
     - 0.928% / 1.030% / 0.837%

The whole spread is now about 1% σ, against 3.8% to 4.1% before the
chopper (clean-clone CI run of 2026-12-25 started 15:50 UTC), and nearly all
of it is the current into RAMP. The run does not split that current between
the V-to-I converter and the mirror. The kit's matching figures put the
mirror's ratio near 1.9% σ (design review DR-9), which is more than the
whole measured spread, so that estimate was pessimistic for these ten
draws. The ten samples trimmed to codes 73 to 78 at tt, 107 to 111 at
ss_cold and 24 to 31 at ff_hot in that run, against nominal codes of 76,
110 and 29.

2. Duty cycle
-------------

The offset moves the duty cycle by about 50·V_os/VREF points, 1.5 points
σ at 14.75 mV. The row trim_duty holds 45% to 55% in every mismatch sample
from the trim's final transient. In the run named above the thirty samples
gave 48.80% to 52.14%.
