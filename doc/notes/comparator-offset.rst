Comparator offset, supply and temperature
=========================================

The comparator is chopped by the divider's phase PH (CLK_OUT, low after
reset). Four nfet_01v8 switches put INP on Minp and INM on Minm while PH is
low (phase 0), and swap them while PH is high (phase 1). An XOR of the old
output with PH gives CMP, so that CMP high means INP above INM in both
phases. The input-referred offset then lengthens one ramp and shortens the
next by the same amount, and it leaves the output period and moves the duty
cycle instead. Behind the switches the comparator keeps its pfet_01v8_lvt
pair (W=4 L=0.5), its lvt diode loads with copies into a PMOS mirror, and
the threshold replica that senses OUTN against the mirror's source-gate
voltage. The loads and every NMOS copy are now built from a 1.5 um finger at
L=1.5, in place of a 1 um finger at L=0.5. The instance names and models
that the headroom bench probes (Minp, Minm, Mtail1, all pfet_01v8_lvt) and
the node db that the noise bench probes are kept.

The cell's ports are given in the next table.

====== ====== ===========================================================
Port   Dir    Function
====== ====== ===========================================================
VDD    supply 1.62 to 1.98 V
VSS    supply ground
INP    in     RAMP
INM    in     VREF
PBIAS  in     gate line of the bias units (nine units of I/4 in the tail)
RUN    in     high while enabled
RUN_B  in     low while enabled
PH     in     divider phase, low in phase 0 and while disabled
CMP    out    high while INP is above INM, low while RUN and PH are low
====== ====== ===========================================================

1. Symptom
----------

Ten mismatch samples at tt trimmed to codes 50 to 83, about +-10% of
frequency, against a budget of 1% sigma for every term of the oscillator
together. The comparator measured 22.1 mV sigma with 20 samples at tt,
4.4% of frequency. Its trip point had also moved 4.8 mV from 1.62 to 1.98 V
(the note on the comparator's trip point against supply).

2. Cause
--------

The offset is mostly the second stage's. A deck kept outside the
repository shifted the threshold of one device at a time by 10 mV (the
delvto of its model instance) and read the trip point's shift from a DC
sweep at tt, 27 C, 1.8 V (``signoff sim build/scratch/scratch.toml cmpsens
--corner tt -j 2``, a scratch configuration that includes
signoff/bugle_tick.toml). Each shift times the kit's mismatch of that device
(10.89 mV um for pfet_01v8_lvt and 5.456 mV um for nfet_01v8_lvt, over the
root of W L) gives its share. The shares of the first cut of the chopper,
whose sizes are those of the unchopped comparator, are given in the next
table, beside those of the sizes now drawn.

========== ============== ============= ============== =============
Device     Sizes before   Share before  Sizes now      Share now
========== ============== ============= ============== =============
Minp       W=4 L=0.5      6.62 mV       W=4 L=0.5      6.62 mV
Minm       W=4 L=0.5      6.62 mV       W=4 L=0.5      6.62 mV
Mloada     W=2 L=0.5      8.32 mV       W=3 L=1.5      3.09 mV
Mloadb     W=2 L=0.5      8.29 mV       W=3 L=1.5      3.09 mV
Mcopya     W=1 L=0.5      11.73 mV      W=1.5 L=1.5    4.44 mV
Mmirror    W=1 L=1        4.57 mV       W=1 L=1        4.68 mV
Msource    W=2 L=1        3.43 mV       W=2 L=1        3.47 mV
Mcopyb     W=2 L=0.5      8.68 mV       W=3 L=1.5      3.27 mV
Sum                       21.7 mV                      13.1 mV
========== ============== ============= ============== =============

The detector, the inverters and the tail units add less than 0.6 mV each.
The pair alone is 9.4 mV sigma. The 20-sample runs of section 4.4 measure
4% to 13% above these sums.

Two limits hold the loads back. A load's share falls with its length,
because a longer device at the same current runs at a larger overdrive,
but every load, copy and mirror node gains capacitance and the delay grows.
A load of smaller W/L also lifts da and db, which leaves the RAMP-side
device deeper in triode at the start of each ramp, and the pair's RAMP
charge then changes more from 0 to 85 C. That change must stay within 0.3%
of the ramp charge (1.15 pF by 0.5 V), 1.7 fC. A larger pair is held back by
the same charge (the note on the comparator's load on RAMP).

The supply shift came from the output inverter, whose threshold follows
VDD/2 while the mirror's gate sits a source-gate voltage below VDD, so the
copies ran at drain voltages that differed by an amount that followed VDD.
The threshold replica removed it.

3. Fix
------

3.1 Chopper
~~~~~~~~~~~

The four switches are minimum nfet_01v8 (W=0.42 L=0.15) with their bulks
on VSS, between the input pins and the pair's gates (gate_p and gate_m).
RAMP and VREF stay below 0.6 V, so NMOS alone passes them with about 0.4 V
of overdrive at ss, 0 C, 1.62 V. The straight pair is driven by ph_b, which
a minimum inverter in the cell makes from PH (hvt PMOS, as in the kit
cells, for low leakage while disabled). The crossed pair is driven by PH.
The XOR is the kit's sky130_fd_sc_hd__xor2_1 (xsense), with the old output
(net out) on A and PH on B. While RUN is low the divider holds PH low, so
the clamps hold out low and CMP is low as before.

In phase 0 the pair's output rises at the trip, as before. In phase 1 it
falls, and the XOR turns that into the rising edge of CMP. The two edges
differ in delay, because before a phase-1 trip OUTN rests near ground, far
below the replica's threshold, and the PMOS mirror, which must pull it up,
has been nearly off.

3.2 Second stage
~~~~~~~~~~~~~~~~

The pair keeps W=4 L=0.5. The NMOS unit was enlarged in both dimensions at
W/L=1, so that da and db, and with them the pair's RAMP charge, stay close
to the first cut's. The PMOS mirror keeps W=1 L=1 and W=2 L=1, because a
longer mirror costs more delay for each millivolt of offset than a longer
NMOS unit. Every attempt is listed in section 4.4.

3.3 Input stages tried before the chopper
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unchopped comparator was aimed at 2 mV sigma. The attempts below were
made in block runs outside the committed bench (a bench current through a
2.5 V drop, a first ramp to 0.6 V, and bt_mirror before its cascode bias was
changed), so their figures compare with each other, not exactly with the
tables of section 4.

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
the ramp-load limit with that. The chopper was proposed in their place.

4. Results
----------

4.1 Bench
~~~~~~~~~

Every figure below comes from the schematic with ``benches/comparator.sp``.
The comparator is biased by bt_mirror through a res_high_po from a rail
1.3 V below VDD. INM is fed from VREF through 1 kOhm, and CMP is loaded by an
inv_1, an or3_4 input and 5 fF. The deck prints the trip point of each phase
from a DC sweep of INP, their mean (what stays in the period) and half their
difference (what moves the duty). It then runs two transients, one for each
phase of the second ramp. RAMP rises at 4 V/us to 0.64 V, is reset in 2 ns,
rests 10 ns and rises again, and PH changes in the middle of the reset. Each
transient gives the delay from INP crossing INM to CMP at VDD/2, the mean
INP current from the ramp start to that crossing, and the mean supply
current over 147 ns from the end of the reset, all from the second ramp. It
also gives the dip of INM after the swap and the highest CMP between the
swap and the next ramp. Last, it
prints V_DS - V_DSAT of the pair and the first tail unit with INP at 0.5 V,
and the current with RUN and PH low. Phase 0 keeps the names that the bench
printed before (trip_mv, delay_ns, ramp_load_na, idd_ua), and phase 1 adds
_ph1 to them.

The runs were made with ``-j 2`` on the schematic as committed::

    signoff sim signoff/bugle_tick.toml comparator --corner tt
    signoff sim signoff/bugle_tick.toml comparator --corner tt --at temp=0,85
    signoff sim signoff/bugle_tick.toml comparator --corner tt --at temp=0,85 --at vdd=1.62,1.98
    signoff sim signoff/bugle_tick.toml comparator --corner ss_cold --at temp=0,85 --at vdd=1.62,1.98
    signoff sim signoff/bugle_tick.toml comparator --corner ff_hot --at temp=0,85 --at vdd=1.62,1.98
    signoff sim signoff/bugle_tick.toml comparator --corner tt --samples 20

The first cut of the chopper (commit "comparator: chopper", sizes of the
unchopped comparator) was run through the same deck, before the deck had
its INM dip and CMP measures, with the same seeds. Its runs were at tt, at tt
with temp=0,85, at ss_cold (0 C, 1.62 V), at ff_hot (85 C, 1.98 V) and with
20 samples. The noise bench, which ties PH low, was run on both
(``signoff sim signoff/bugle_tick.toml noise --corner tt -j 2``).

4.2 Nominal figures
~~~~~~~~~~~~~~~~~~~

The figures at tt, 27 C, 1.8 V, the target of each and the first cut's are
given in the next table.

================================================ ======================== ======================== ==============
Figure                                           Now                      First cut                Target
================================================ ======================== ======================== ==============
Offset, 20 samples, phase 0 (trip_mv)            14.74 mV sigma           22.48 mV sigma           15 mV sigma
Offset, 20 samples, phase 1 (trip_ph1_mv)        14.75 mV sigma           22.49 mV sigma           15 mV sigma
Half difference, 20 samples (offset_half_mv)     14.75 mV sigma           22.49 mV sigma
Mean of the phases, 20 samples (trip_mean_mv)    0.011 mV sigma           0.029 mV sigma
Trip point, phase 0 / phase 1                    498.15 / 501.85 mV       498.05 / 501.95 mV
Delay, phase 0 / phase 1                         5.28 / 6.95 ns           3.78 / 5.57 ns           3 ns
Mean INP current, 0 / 27 / 85 C                  24.17 / 27.99 / 36.52 nA 23.48 / 26.84 / 34.51 nA
Its change from 0 to 85 C                        1.54 fC                  1.38 fC                  1.7 fC or less
Supply current, phase 0 / phase 1                19.29 / 16.05 uA         19.31 / 15.97 uA         20 uA or less
Dip of INM after the swap, phase 0 / phase 1     28.4 / 28.6 mV           not run
Highest CMP after the swap, phase 0 / phase 1    1.2 / 3.0 mV             not run
Comparator's share of cycle jitter (noise bench) 0.0625%                  0.0666%
================================================ ======================== ======================== ==============

The mean INP current is the same in both phases within 0.02 nA. The
switches add about 8 nA to it at 27 C (18.58 nA without them, in the
previous version of this bench), and almost nothing to its change with
temperature. The dip of INM is larger than the few millivolts expected in
the oscillator, because the bench swaps while RAMP is still at 0.32 V and
INM has only its 1 kOhm. The worst dip of the twelve points is 42.4 mV
(phase 1, ff, 0 C, 1.98 V), and it is over before the next ramp starts. CMP
stays below 4.2 mV between the swap and the next ramp at every point, so the
swap adds no pulse. In the 20-sample run the supply current is at most
19.98 uA in phase 0.

4.3 Trip point and delay at every point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trip points and delays of both phases at the twelve points are given in
the next table.

====== ====== ============================ ============================
Corner Point  Trip point ph0 / ph1, mV     Delay ph0 / ph1, ns
====== ====== ============================ ============================
tt     0 C    498.45 / 501.55 at 1.62 V     5.42 / 6.86 at 1.62 V
tt     0 C    498.15 / 501.85 at 1.98 V     5.11 / 6.85 at 1.98 V
tt     85 C   497.95 / 502.05 at 1.62 V     5.37 / 7.10 at 1.62 V
tt     85 C   497.55 / 502.45 at 1.98 V     5.11 / 7.28 at 1.98 V
ss     0 C    500.15 / 499.85 at 1.62 V     6.69 / 7.47 at 1.62 V
ss     0 C    499.85 / 500.15 at 1.98 V     6.28 / 7.37 at 1.98 V
ss     85 C   500.05 / 499.95 at 1.62 V     6.84 / 7.60 at 1.62 V
ss     85 C   499.75 / 500.25 at 1.98 V     6.51 / 7.70 at 1.98 V
ff     0 C    496.85 / 503.15 at 1.62 V     4.24 / 6.32 at 1.62 V
ff     0 C    496.45 / 503.55 at 1.98 V     3.99 / 6.41 at 1.98 V
ff     85 C   494.95 / 505.05 at 1.62 V     3.69 / 6.73 at 1.62 V
ff     85 C   494.05 / 505.85 at 1.98 V     3.37 / 7.00 at 1.98 V
====== ====== ============================ ============================

The other figures of these runs are given in the next table.

============================================= ==================================== =============
Figure                                        Now                                  Target
============================================= ==================================== =============
Worst V_DS - V_DSAT, pair                     83.0 mV (ff, 85 C, 1.98 V)           50 mV or more
Worst V_DS - V_DSAT, tail unit                305.5 mV (ss, 0 C, 1.62 V)           50 mV or more
Current with RUN and PH low, ff, 85 C, 1.98 V 54.15 nA (53.47 nA first cut)
Supply current, highest of the twelve points  27.19 uA (phase 0, ff, 85 C, 1.98 V)
============================================= ==================================== =============

4.4 Attempts on the offset
~~~~~~~~~~~~~~~~~~~~~~~~~~

Two sizings were run with 20 samples. The first missed the target and the
second is drawn. The delays are at tt, 27 C, 1.8 V, and the charge change is
that of the mean INP current from 0 to 85 C at tt, 1.8 V.

============================== =========== ================ ============= ========== ========
NMOS unit (loads and copies)   Sum, sec. 2 20 samples       Delay ph0/ph1 Charge     Result
============================== =========== ================ ============= ========== ========
W=1 L=0.5 (first cut)          21.7 mV     22.48 mV sigma   3.78 / 5.57   1.38 fC    missed
W=1 L=1                        15.2 mV     16.66 mV sigma   4.06 / 5.68   1.59 fC    missed
W=1.5 L=1.5                    13.1 mV     14.74 mV sigma   5.28 / 6.95   1.54 fC    drawn
============================== =========== ================ ============= ========== ========

The run of W=1 L=1 was made while the bench still ramped to 0.54 V. Four
of its samples tripped in phase 1 after the ramp's top, so signoff voided the
run, and its offset was read from the DC sweeps, which every sample
printed. The bench now ramps to 0.64 V. Its delays and charge change come
from the scratch transient of the next paragraph.

Other sizes were tried with the sensitivity deck of section 2 and the
transient alone (a copy of the bench's transient section in the same
scratch configuration, ``signoff sim build/scratch/scratch.toml cmpfast
--corner tt -j 2``), with no mismatch run. Some of these transients ran with
the earlier ramp to 0.54 V, which gives the same figures for a comparator
that trips before the top (3.78 ns of delay in phase 0 for the first cut
with either ramp). They are given in the next table.

================================================ =========== ============= ===================================
Change from the first cut                        Sum         Delay ph0/ph1 Result
================================================ =========== ============= ===================================
NMOS unit W=1 L=2, PMOS mirror W=1 L=2           11.4 mV     7.52 / 9.14   dropped, delay
PMOS mirror W=1 L=2 alone                        not run     6.19 / 7.68   dropped, delay
NMOS unit W=0.5 L=1                              15.7 mV     3.77 / 5.53   dropped, charge change 1.76 fC
NMOS unit W=1 L=1.5                              13.3 mV     4.68 / 6.26   dropped, charge change 1.70 fC
NMOS unit W=0.5 L=1.5                            13.7 mV     4.22 / 5.96   dropped, charge change 1.71 fC
NMOS unit W=1.5 L=1.5, PMOS mirror W=1.5 L=1.5   12.4 mV     5.62 / 7.79   dropped, delay
NMOS unit W=1 L=1, full copy into the mirror     14.2 mV     2.79 / 6.42   dropped, 24.5 uA in phase 0
Pair W=8 L=0.5                                   16.9 mV     3.66 / 5.33   dropped, INP current 42 nA at 27 C
Copies at a longer L than loads at W=2 L=1       none        none          dropped, trips at 415 and 583 mV
================================================ =========== ============= ===================================

5. Open points
--------------

The offset target is met in both phases, with 0.26 mV to spare, and the
chopping leaves 0.011 mV sigma in the mean of the phases. The delay is not
met. At tt, 27 C, 1.8 V it is 5.28 ns in phase 0 and 6.95 ns in phase 1,
against 3 ns and against 3.65 ns before the chopper, so the two edges of one
period take about 4.9 ns more than before. Phase 1 is the slower edge at
every point. From 1.62 to 1.98 V the delay of phase 0 falls by 0.25 to
0.41 ns at every point, and that of phase 1 changes by -0.10 to +0.27 ns,
rising at 85 C. The sizes trade offset against delay (section 4.4), and no
sizing tried here met 15 mV sigma with less delay. The osc, drift and trim
benches were not run with this comparator in the block runs above, because
the top level and the clock logic took PH in a change made in parallel.

In the whole oscillator, the clean-clone CI run of 2026-12-25 started 21:02
UTC on commit 2686b4d gave a duty cycle of 48.80% to 52.14% over the thirty
mismatch trims (row trim_duty) and 50.06% to 50.81% at codes 0 and 127 on
the nominal draw (row clock_duty). The longer delay costs drift at 85 C.
``signoff sim signoff/bugle_tick.toml drift --corner tt --at temp=85 --at
vdd=1.62`` gave -1.805% with the first cut's sizes and -1.893% with these,
which the CI run repeats (-1.893%, against -1.777% before this step). The
lost margin stays in the pending list as drift_margin_tt_85c_1v62.
