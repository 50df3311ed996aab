TC device and trim unit comparison
==================================

1. Symptom
----------

In the first whole run the TC device (nfet_01v8_lvt, W=5.5 um, L=2 um, gate
at 1.2 VREF) carried about 17% of R. At ss, 0 C, 1.62 V and code 127 it had
263 mV across it against 86 mV of overdrive, so it left triode and the
ss_cold trim ran out of range at code 127. Its temperature coefficient at
that bias was small as well. A DC sweep of the device alone (20 mV across
it, W=5.5 um, L=2 um) gave these resistances.

.. list-table::
   :header-rows: 1

   * - Gate
     - tt, 0 C
     - tt, 27 C
     - tt, 85 C
   * - 0.55 V
     - 17.2 kOhm
     - 15.7 kOhm
     - 14.3 kOhm
   * - 0.60 V
     - 10.2 kOhm
     - 10.1 kOhm
     - 10.2 kOhm
   * - 0.65 V
     - 7.0 kOhm
     - 7.2 kOhm
     - 7.8 kOhm

Near 0.6 V the falling threshold and the falling mobility cancel. Below it
the coefficient turns negative but bends strongly, because the threshold
moves about 74 mV from 0 to 85 C against an overdrive of the same size.

2. Cause
--------

A useful negative coefficient needs an overdrive under about 0.1 V, while
the triode rule (V_GS - V_T >= 2 V_DS at code 127, ss, 0 C, 1.62 V) needs a
small share of R. With the 2.85 um by 3.86 um unit, 80% body, the string has
about 440 ppm/K to cancel, which needs a share that breaks the rule at ss.

3. What was compared
--------------------

The array, the TC device and the whole V-to-I loop with its mirror and
comparator were swept at 27 C and 1.8 V for each process corner, the code
nearest the corner's target current was taken as its trim (the tt target
scaled by the corner's capacitance), and the current at that code was read
at 0 and 85 C and 1.62 and 1.98 V. These DC runs were made with a short
script in a temporary folder, which was not kept. The figures are the
current's change from 27 C, so a negative value is a lower frequency.

.. list-table::
   :header-rows: 1

   * - Unit (um), TC device W/L (um), gate
     - Trim codes ss, tt, ff
     - Current drift at tt, 0 C and 85 C
     - TC margin, ss, 0 C, 1.62 V
   * - 2.85x3.86, 5.5/2, 1.2 VREF (first cut)
     - 127 (short by 7.8%), 66, 10 (from the first whole run)
     - +0.04%, -1.78%
     - -440 mV
   * - 3 x 2.85x0.5, 5.5/2, 1.2 VREF
     - 127 (short by 7.7%), 70, 19
     - -2.16%, +0.46%
     - -426 mV
   * - 3 x 2.85x0.5, 8/2, 1.1 VREF
     - 127 (short by 31%), 83, 20
     - -16.9%, +9.1%
     - -621 mV
   * - 3 x 2.85x0.5, 5.5/2, 1.3 VREF
     - 95, 60, 12
     - +0.50%, -1.70%
     - -70 mV
   * - 3 x 2.85x0.5, 5.5/2, 1.4 VREF
     - 89, 56, 9
     - +0.81%, -2.17%
     - +57 mV
   * - 3 x 2.85x0.5, 16/2, 1.3 VREF
     - 83, 50, 3
     - +0.57%, -1.59%
     - +82 mV
   * - 3 x 2.85x0.52, 16/2, 1.25 VREF
     - 85, 52, 5
     - +0.52%, -1.53%
     - +46 mV
   * - 3 x 2.85x0.52, 24/2, 1.2 VREF
     - 84, 51, 4
     - +0.45%, -1.42%
     - +33 mV
   * - 3 x 2.85x0.52, 16/2, 1.2 VREF, 95 fixed units (chosen)
     - 104, 72, 25
     - +0.36%, -1.38%
     - +18 mV

The short unit cuts the string's own coefficient to about 220 ppm/K, since
the kit gives the res_high_po head no temperature coefficient and the head
is 56% of a 0.52 um segment. Segments of 0.5 um fail Magic's rule
P+poly.1a, so the segment is 0.52 um. With the weaker string the TC device is
kept wide and near its zero-coefficient bias, where it stays in triode at
ss, 0 C and moves little between corners. It then compensates only a small
part of the string, and the drift left is a nearly linear fall of about 1.4%
from 27 to 85 C, the same at every corner within 0.3%. A gate further below
0.6 V compensates more but leaves triode at ss, 0 C. The fixed units were
then raised from 77 to 95, which centres ss_cold and ff_hot on the window of
codes 8 to 119.

4. Chosen design
----------------

Units are three res_high_po segments of 2.85 um by 0.52 um in series (about
0.6 kOhm), 95 fixed units, and a TC device of 16 um by 2 um with its gate at
1.2 VREF. The block bench tcblock prints the V-to-I current at codes 8 and
119 (``signoff sim signoff/bugle_tick.toml tcblock --corner CORNER --at
temp=0,27,85 --at vdd=1.8``), on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - I(8) at 0, 27, 85 C
     - I(119) at 0, 27, 85 C
   * - tt
     - 3.708, 3.692, 3.641 uA
     - 7.379, 7.352, 7.246 uA
   * - ss_cold
     - 3.284, 3.273, 3.229 uA
     - 6.506, 6.499, 6.421 uA
   * - ff_hot
     - 4.273, 4.252, 4.192 uA
     - 8.522, 8.475, 8.339 uA

The whole oscillator, trimmed at 27 C and 1.8 V at each corner and run at
the four points of 0 and 85 C by 1.62 and 1.98 V (the same script, with the
trim command's own search), drifted -1.71% to +0.49% at ss, -1.79% to +0.71%
at tt and -1.58% to +0.68% at ff, with the comparator of the first cut. The
drift row's figures on the extracted core are in the README.

The kit's statement that the head has no temperature coefficient is what
this design rests on. If silicon gives the head a coefficient of its own, the
string's coefficient moves with it, and the datasheet carries this as a risk.

5. Triode margin at the corner crossing
---------------------------------------

At ss devices with low resistors and capacitors, 0 C, 1.62 V and code 127,
the design of section 4 left the TC device 6.66 mV short of V_GS - V_T >=
2 V_DS. The array now has 99 fixed units and a TC device of 16.8 um by 2 um,
with the gate still at 1.2 VREF. The fixed units lower the device's share of
V_R at code 127 without changing the resistors that a trim selects, so they
cost no drift, and the extra width gives the rest. The margin there is now
+3.32 mV. The design note on corner crossings (section 2.4) gives every
size that was tried, with the drift that each choice costs.

The tcblock bench with the new sizes (the command of section 4) gives the
currents below. Every code now has four more units in series than before.

.. list-table::
   :header-rows: 1

   * - Corner
     - I(8) at 0, 27, 85 C
     - I(119) at 0, 27, 85 C
   * - tt
     - 3.648, 3.632, 3.581 uA
     - 7.146, 7.117, 7.014 uA
   * - ss_cold
     - 3.231, 3.219, 3.176 uA
     - 6.307, 6.295, 6.216 uA
   * - ff_hot
     - 4.202, 4.182, 4.123 uA
     - 8.249, 8.203, 8.072 uA
