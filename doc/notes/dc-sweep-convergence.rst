False steps in the DC sweeps
============================

1. Symptom
----------

The array bench at ss_cold gave steps of -4 to -19 LSB in the V-to-I current
at bit transitions (codes 31 to 32, 70 to 71), while operating points run one
code at a time at the same corner stepped cleanly (4.031 uA at code 31,
4.053 uA at code 32). On the extracted core the same sweep at ss_cold stalled
in gmin stepping for more than 20 minutes.

2. Cause
--------

Up to seven trim bits flip between adjacent codes. With ngspice's default
iteration limits a point that fails to converge keeps the previous point's
solution after gmin stepping, which shows as a false step. The first
operating point of the extracted core at ss, 0 C had no guess near the
working point at all.

3. Fix
------

The DC benches (array, headroom, loop, noise, tcblock) set itl1 and itl2 to
1000 and give a .nodeset near the working point on the core's port nets. The
ss_cold sweep then gave 0.40 LSB on the schematic in 84 s, and 0.458 LSB on
the extracted core in 107 s (the run deck of ``signoff sim
signoff/bugle_tick.toml array --corner ss_cold`` with the guess added by
hand). Part of the -19 LSB that the first whole run blamed on the TC device
at ss_cold (the note on the TC device saturating at ss_cold) may have been
this artefact as well; that run was not repeated with the old circuit.

4. Slow sweeps at ff_hot
------------------------

At ff_hot (85 C, 1.98 V) the array sweep on the extracted core needs about
25 times the Newton iterations that it needs at tt, and one code in eight
exceeds itl2 and ends in dynamic gmin stepping. The schematic behaves the
same way, so the extracted netlist is not the cause. The figures below were
taken from the run decks of ``signoff sim`` with ``rusage`` added, one run
each, with the machine shared.

.. list-table::
   :header-rows: 1

   * - Netlist and corner
     - Iterations
     - Gmin steppings
     - Analysis time
   * - Extracted core, tt
     - 2,486
     - 0
     - 9.9 s
   * - Extracted core, ff_hot
     - 62,942
     - 17
     - 225 s
   * - Schematic, ff_hot
     - 91,396
     - 23
     - 19 s

The trouble needs both the temperature and the supply. An operating point
of the schematic at code 6, ff process, takes 184 iterations at 85 C and
1.98 V and 135 at 100 C and 1.98 V, against 17 to 29 iterations at 85 C
and 1.62 to 1.95 V and at 27 to 70 C and 1.98 V. It comes from the main
OTA's tail current, which the mirror copies from the core current. With that tail fed by an ideal
2.16 uA source in a copy of the schematic deck, the ff_hot sweep took
2,994 iterations and no gmin stepping. Feeding PBIAS from an ideal source
had the same effect at code 6.

With the loop closed, the operating point is poorly determined. Steps of
2 uV in VREF move the RAMP current back and forth by up to 0.1 nA (about
0.003 LSB) and the OTA output by up to 20 uV. Newton started from the
converged solution of the same code took 516 iterations and ended 0.1 nA
away from it. The iteration count stayed the same for reltol from 1e-2 to
1e-5, so the tolerance does not set it.

A better start cannot help when the converged solution itself is not a
resting point, and the attempts below confirm it. Each is one run of the
extracted ff_hot deck.

.. list-table::
   :header-rows: 1

   * - Sweep
     - min_step_lsb
     - Iterations
     - Gmin steppings
   * - Codes 0 to 127 (kept)
     - 0.45158
     - 62,942
     - 17
   * - Codes 127 to 0
     - 0.44805
     - 68,080
     - 16
   * - Codes 0 to 127 with KLU
     - 0.45320
     - 73,346 (78 s)
     - 25

The row's figure at ff_hot therefore carries about 0.004 LSB of solver
noise, against a limit of 0.1 LSB, and every change of the solver's path
moves its printed digits. The sweep is kept as it was, at about 4 minutes
a run at ff_hot.

5. Trim codes in the single-point decks
---------------------------------------

The headroom, loop and tcblock benches set the trim code with alter on the
seven pin sources in place of alterparam and reset, so the circuit is
loaded once. Each operating point still starts from junction
initialisation and reorders the matrix, as after a reset, and every printed
figure of the three benches (post script and device tables included) was
the same to the last digit in all 27 runs of the rows' points at tt,
ss_cold and ff_hot.

The pins keep their own voltage sources. The array bench's code source,
split into bits by B-sources, adds entries to the matrix and moved ff_hot
figures in their sixth digit (the headroom margin of the comparator pair
from 82.0568 to 82.057 mV, and loop.pm_deg from 62.34245 to 62.34188 deg).

The saving is small, because the operating points, not the loading, take
the time. The loop bench at ff_hot, 0 C, 1.62 V took 40,554 iterations and
183 s of processor time before and 40,600 iterations and 166 s after,
with four gmin steppings in both.

6. KLU in the DC and AC benches
-------------------------------

KLU was tried in the DC and AC benches at tt (27 C, 1.8 V) and ff_hot
(85 C, 1.98 V), one run each on the extracted core, with the headroom,
loop and tcblock benches as section 5 leaves them. It is used in none of
them, because each moved at least one printed figure at one of the two
points. The noise bench was not tried, since ngspice refuses a noise
analysis under KLU, and the supply bench already uses it.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ff_hot
     - Processor time, tt and ff_hot
   * - headroom
     - same
     - 14 figures moved (margin_ota_pair_mv 99.3150 to 99.3460 mV)
     - 1.3 to 1.1 s, 5.3 to 2.7 s
   * - loop
     - same
     - 10 figures moved (pm_deg 66.64751 to 66.64983 deg)
     - 3.1 to 1.8 s, 8.1 to 3.3 s
   * - tcblock
     - same
     - 3 figures moved (i8_ua 4.19508 to 4.19506 uA)
     - 1.2 to 1.1 s, 6.4 to 1.9 s
   * - powerdown
     - ipd_na 0.500045 to 0.50004 nA
     - same
     - 3.0 to 1.9 s, 3.9 to 2.1 s
   * - comparator
     - powerdown_na 0.210329 to 0.210328 nA
     - same
     - 11.1 to 11.1 s, 8.5 to 8.7 s
   * - array
     - max_step_lsb 2.19742 to 2.1973
     - min_step_lsb 0.45158 to 0.453195
     - 9.9 to 3.0 s, 225 to 78 s (analysis time)
