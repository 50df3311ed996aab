Comparator offset, supply and temperature
=========================================

The comparator keeps its small pfet_01v8_lvt pair (W=4 L=0.5) on RAMP and
VREF, the lvt diode loads and the copies into a PMOS mirror. The second
stage now ends on a threshold replica: OUTN drives a small lvt PMOS
(Mdetect) against a copy of side A (Mdetload), so OUTN trips at about one
mirror source-gate voltage below VDD, where the mirror's own gate sits. The
copies and the mirror then see equal drain voltages at the trip point at any
supply. Two inverters restore the edge. The tail has nine bias units
(2.25 I), without the cascodes they had when the figures of section 3 were
taken (the note on the comparator's tail headroom), every NMOS copy is built
from the loads' 1 um finger and every
PMOS copy from the mirror's 1 um finger, and the inverters' PMOS are hvt to
keep the power-down leakage low. The instance names and models that the
headroom bench probes (Minp, Minm, Mtail1, all pfet_01v8_lvt) and
the node db that the noise bench probes are kept.

1. Symptom
----------

Ten mismatch samples at tt trimmed to codes 50 to 83, about +-10% of
frequency, against a budget of 1% sigma for every term of the oscillator
together. The comparator's pair alone was put at 11 mV sigma (2.2% of
frequency), and in the block bench of section 3 the whole comparator
measures 25.9 mV sigma. Its trip point also moved 4.8 mV from 1.62 to
1.98 V (the note on the comparator's trip point against supply).

2. Cause
--------

The offset is not mostly the pair's. A 1 mV source in series with each gate,
on an earlier sizing with ten tail units, gave the trip point's sensitivity
to each device. With the kit's matching figures that put about 11 mV sigma
on the pair and about 20 mV sigma on the loads, the copies and the PMOS
mirror, whose sensitivities are 0.5 to 1.6 times the pair's.

A larger pair is held back by its gate charge on RAMP. The limit used here
is 0.3% of the ramp charge (1.15 pF by 0.5 V) from 0 to 85 C, 1.7 fC, or
13.8 nA of mean INP current over the 125 ns ramp. The present pair already
uses 11 nA of it. Two effects set the charge of a pair device on RAMP. While
RAMP is low the RAMP-side device sits in triode against its diode load, and
at the trip point its current halves, so its source-gate voltage falls by
about n kT/q ln 2, which grows with temperature. With the pair's drains held
at 0.1 V by ideal sources (no triode), a 120 um^2 pair still changed its
charge by 7.1 fC from 0 to 85 C, about 0.06 fC per um^2, so a saturated pair
of more than about 26 um^2 (3 mV sigma alone) cannot meet the limit.

The supply shift came from the output inverter, whose threshold follows
VDD/2 while the mirror's gate sits a source-gate voltage below VDD, so the
copies ran at drain voltages that differed by an amount that followed VDD.

3. Fix
------

The threshold replica removes the supply shift. The offset is not fixed.

3.1 Results
~~~~~~~~~~~

Every figure below is from the schematic with ``benches/comparator.sp`` (the
comparator alone, biased by bt_mirror, with its units at W=5 L=4, through a
res_high_po from a rail 1.3 V below VDD, INM through 1 kOhm from VREF, OUT loaded by an inv_1, an
or3_4 input and 5 fF). The deck prints the trip point from a DC sweep of
INP, and, from the second of two ramps at 4 V/us with 10 ns of rest between
them, the delay from INP crossing INM to OUT at VDD/2, the mean INP current
from the ramp start to that crossing and the mean supply current over one
cycle. It prints V_DS - V_DSAT of the pair, the first tail unit and its
cascode with INP at 0.5 V, and the current with RUN low. The runs were::

    signoff sim signoff/bugle_tick.toml comparator --corner tt --at temp=0,85 --at vdd=1.62,1.98
    signoff sim signoff/bugle_tick.toml comparator --corner ss_cold --at temp=0,85 --at vdd=1.62,1.98
    signoff sim signoff/bugle_tick.toml comparator --corner ff_hot --at temp=0,85 --at vdd=1.62,1.98
    signoff sim signoff/bugle_tick.toml comparator --corner tt
    signoff sim signoff/bugle_tick.toml comparator --corner tt --samples 20

The previous schematic was run through the same deck, with the same seeds,
for comparison. The trip point and delay at each point are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Trip point, 1.62 / 1.98 V
     - Delay, 1.62 / 1.98 V
     - Trip point before
   * - tt
     - 0 C
     - 498.33 / 498.11 mV
     - 3.76 / 3.59 ns
     - 490.39 / 495.21 mV
   * - tt
     - 85 C
     - 497.82 / 497.43 mV
     - 3.60 / 3.46 ns
     - 490.20 / 495.32 mV
   * - ss
     - 0 C
     - 497.48 / 497.23 mV
     - 4.21 / 4.01 ns
     -
   * - ss
     - 85 C
     - 497.23 / 496.97 mV
     - 4.20 / 4.04 ns
     -
   * - ff
     - 0 C
     - 499.69 / 499.38 mV
     - 3.46 / 3.32 ns
     -
   * - ff
     - 85 C
     - 498.15 / 497.45 mV
     - 2.99 / 2.81 ns
     -

The other figures are summarised in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Now
     - Before
     - Target
   * - Trip point shift, 1.62 to 1.98 V
     - 0.70 mV worst (ff, 85 C); 0.22 and 0.39 mV at tt
     - 4.8 and 5.1 mV at tt
     - 1 mV or less
   * - Offset, 20 samples at tt
     - 22.1 mV sigma (mean 489.8 mV, 435.6 to 521.5 mV)
     - 25.9 mV sigma
     - 2 mV sigma
   * - Mean INP current over the ramp, tt, 0 / 27 / 85 C
     - 15.24 / 18.58 / 26.21 nA
     - 14.02 / 17.35 / 25.20 nA
     -
   * - Its change from 0 to 85 C
     - 1.37 fC, 0.24% of the ramp charge
     - 1.39 fC, 0.24%
     - 0.3% or less
   * - Delay at tt, 27 C, 1.8 V
     - 3.65 ns (trip point 498.1 mV)
     - 3.13 ns (trip point 493.1 mV)
     - 3 ns or less
   * - Supply current, tt, 27 C, 1.8 V
     - 18.5 uA
     - 17.5 uA
     - 20 uA or less
   * - Worst V_DS - V_DSAT over the twelve points
     - 55.3 mV (tail unit, ss, 0 C, 1.62 V)
     - 55.5 mV (ss, 0 C, 1.62 V)
     - 50 mV or more
   * - Current with RUN low, ff, 85 C, 1.98 V
     - 49.7 nA (INP at 0.5 V)
     - 69.4 nA
     -

The delay misses at tt and ss_cold. In the same deck the previous
comparator gave 2.1 to 3.9 ns, shorter at 1.62 V, because its trip point
sat 5 to 10 mV below VREF by an amount that followed VDD. The new one trips
at most 3.1 mV below VREF at every point, so its delay is the dynamic delay
alone. It varies by 0.3 ns over temperature and supply at tt and ss_cold,
and by 0.65 ns at ff_hot.

The whole oscillator still runs with it: ``signoff sim
signoff/bugle_tick.toml osc --corner tt`` gave a duty cycle of 50.004 to
50.017% at 0 and 85 C and 1.62 and 1.98 V, and 3.874 / 3.896 MHz at code 64
at 0 C (1.62 / 1.98 V) and 3.800 / 3.815 MHz at 85 C.

3.2 Attempts on the offset
~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts below were made in block runs of the same kind, outside the
committed bench (a bench current through a 2.5 V drop, a first ramp to
0.6 V, and bt_mirror before its cascode bias was changed), so their figures
compare with each other, not exactly with the tables above.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Input stage
     - Figures
     - Result
   * - pfet_01v8_lvt pair W=40 L=3 (120 um^2 each), lvt diode loads
     - mean INP current 610 nA at 0 C and 1017 nA at 85 C
     - dropped: the RAMP-side device starts each ramp in triode
   * - pfet_01v8_lvt source followers W=120 L=1 on INP and INM, four bias
       units each, then an NMOS pair and a current-mirror second stage
     - 48.9 to 59.3 nA from 0 to 85 C (0.23%), 7.2 mV sigma, 9 to 12 ns of
       delay
     - dropped: the second stage's small PMOS loads set the offset, and
       loads large enough for 2 mV sit on nodes that swing, which slows it
       further
   * - pfet_01v8_lvt pair W=120 L=1 with the INM side's current copied back
       into the tail, so that the RAMP side keeps a constant current, its
       drain at VSS, compared against bias units
     - 3.2 mV sigma; trip point 519 mV, moving 4.6 mV from 1.62 to 1.98 V;
       no trip edge before the ramp's top at 0.54 V
     - dropped: the INM device's gate charge on the tail and the copy's lag
       move the RAMP device's current by 10 to 20%, and the comparison of a
       single growing current is slow
   * - The same with a W/L ratio of 9 between the RAMP and INM devices, so
       that the RAMP side keeps 90% of the tail at the trip point
     - 6.6 mV sigma; trip point moved 12 mV from 0 to 85 C
     - dropped
   * - Present pair with a second stage of larger, longer devices
     - 13 to 16 mV sigma, 3.8 to 7 ns of delay, or V_DS - V_DSAT of -12 mV
       on the pair at ff, 85 C
     - dropped

A comparator with 2 mV sigma needs about 100 um^2 of lvt input device and
loads, copies and mirror of some tens of um^2 each, on nodes that must swing
within 3 ns at a few microamperes. No sizing tried here met the delay and
the ramp-load limit with that.

3.3 Proposal: chopping by the divider's phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset can instead be cancelled over the two ramps of one output period.
The comparator gets a phase input from the divide-by-two flip-flop in
bt_clock_logic. Four nfet_01v8 switches (RAMP and VREF stay below 0.6 V)
swap INP and INM at the pair's gates, and OUT is taken through an XOR with
the phase, or the two sides are swapped at the second stage's inputs. The
phase changes at the rising edge of RST, while RAMP is held at ground, and
CMP must be kept from the hold dump until the comparator has settled in the
new phase, or each swap lengthens the dead time. The offset then moves the
duty cycle by about Vos/VREF of 50%, so 22 mV sigma gives about 2.2% sigma
of duty, and the second stage's devices should still be enlarged to bring
it to 10 to 15 mV if the duty row is to hold over mismatch. This needs a
port on bt_comparator, a change to bt_clock_logic and to the top level, and
was not made here.
