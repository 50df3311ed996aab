Transient step and solver
=========================

1. Symptom
----------

With bt_core listed with its layout, one 3.2 us oscillator transient took
3 min 7 s (run folder of ``signoff sim`` on the osc bench at tt, 0 C,
1.98 V, code 0) against about 25 s on the schematic. The whole run, already
37 minutes on the schematic, would have taken well over an hour.

2. Cause
--------

A 1.2 us transient of the same deck at code 64, run by hand with
``rusage all``, took the same number of time points on both netlists (5,839
on the schematic, 5,705 on the extracted core) and the same number of
iterations. The extracted core's 5,752 coupling and ground capacitors and its
one-device-a-finger transistors raised the matrix factor time from 1.7 s to
43.4 s and the load time from 7.2 s to 19.1 s. The 0.25 ns step ceiling of
every transient deck, not the circuit, set the number of time points.

3. Fix
------

The transient decks (osc, wakeup, startup, enoff, supply) and the trim and
drift commands use ngspice's KLU solver (``.options klu``), a step ceiling
of 1 ns and a charge tolerance of 1 fC (``chgtol=1e-15``). The trim and drift commands record 2.6 us in place of
3.2 us: the period settles within 0.02% after the second output period at
every corner and point of the whole run of 14:50 UTC, and 2.6 us leaves five
periods near 4 MHz after the three that are skipped (section 7.7 later
replaced the fixed record by one that ends after two settled periods). KLU
is not used in the DC, AC and noise decks: ngspice refuses a noise analysis under KLU, and DC
and AC need no speed-up.

Each figure below is one run of the osc deck at tt, 0 C, 1.98 V, code 64,
3.2 us, on the schematic, taken from the signoff run folder and run by hand
with the step ceiling changed; the frequency is the mean over the periods
after the third, as the trim command measures it.

.. list-table::
   :header-rows: 1

   * - Step ceiling
     - Time points
     - Frequency
     - Against 0.1 ns
   * - 0.1 ns (the print step)
     - 34,376
     - 3.897043 MHz
     - 0
   * - 0.25 ns (before)
     - 15,674
     - 3.897616 MHz
     - +0.015%
   * - 0.5 ns
     - 9,562
     - 3.897976 MHz
     - +0.024%
   * - 1 ns (now)
     - 6,658
     - 3.898208 MHz
     - +0.030%
   * - 2 ns
     - 5,196
     - 3.899535 MHz
     - +0.064%

The extracted core moved by the same amounts (+0.012% at 0.25 ns, +0.023%
at 1 ns). Alone on the machine, a 3.2 us transient with KLU and 1 ns took
17.7 s on the schematic and 48.1 s on the extracted core. KLU gave the same
figures as the default solver to every printed digit in the array, headroom,
loop, tcblock and powerdown benches at tt on the extracted core. A later
trial with the present decks did not (design note "False steps in the DC
sweeps", section 6), so those benches keep the default solver.

The 1 ns ceiling adds +0.03% to every frequency, the same at the trim point
and at the drift points, against a limit of 0.5% after trim and 2% of drift.

4. A flip-flop upset by the step, and the charge tolerance
----------------------------------------------------------

The first try, KLU and 1 ns with the default charge tolerance, gave a duty
cycle of 42.1% at code 0 in ``signoff sim signoff/bugle_tick.toml osc
--corner tt --at temp=27 --at vdd=1.8`` on the extracted core. CLK_OUT fell
at 2487.8 ns while RST, the divider's clock, stayed high and RUN, its reset,
stayed high: the divider's master latch (node a_543_47 of the
sky130_fd_sc_hd__dfrbp_2) went from 0 to 0.95 V within one 0.5 ns step, just
after a 1 ns step, with nothing driving it. A static latch cannot do that;
the Newton iteration of that step settled on the latch's other stable state.
The step was accepted because the truncation-error test weighs charge
against ngspice's default charge tolerance of 10 fC, more than the 1 to 2 fC
that a standard cell's inner node swings. The same deck, run by hand with
the run folder's .spiceinit, was clean at 0.25 ns and 0.5 ns, with the
default solver at 1 ns, with Gear integration at 1 ns, and at 1 ns with KLU
and a charge tolerance of 1 fC or 0.1 fC.

With 1 fC the deck took 8,121 time points in place of 5,685 and about the
same time (51.8 s against 50.3 s alone on the machine). Code 0 gave
2.792116 MHz, against 2.792297 MHz at 0.25 ns and 2.792534 MHz at 0.5 ns.
A repeat of the smoke run above with 1 fC gave 50.005 to 50.012% of duty at
codes 0, 64 and 127, and every other row of those five benches met.

5. What it still costs
----------------------

In that smoke run, five benches at one point each on eight cores, the run
folders took 313 s (osc, three codes), 351 s (wakeup, two codes of 5.2 us),
285 s (startup, 15 us), 355 s (enoff, two transients) and 155 s (supply,
one transient at code 127, 13,757 time points of which 3,470 rejected). A
transient on the extracted core costs two to three times one on the
schematic; about half of that is loading the extracted core's devices and
capacitors, the rest is the factorisation.

6. The whole run against CI's 30 minutes
----------------------------------------

The whole run of 2026-12-24 started 17:37 UTC took 67 minutes on eight
cores, and the clean-clone CI of commit e9838ad 69 minutes, against the
30 minutes that the corners step asks of CI. The run folders' times show
where it goes: signoff runs the benches' runs from one queue, and about
440 core-minutes of it are transients on the extracted core (trim 33 runs
of 4 to 5 min each, enoff, wakeup, drift and osc 12 runs of 3 to 5 min
each, and the planted fault enable_bypasses_latch, which runs enoff again
at all twelve points).

Attempts, recorded for the pending row whole_run_time:

1. KLU, a 1 ns step ceiling, a 1 fC charge tolerance and a trim search of
   2 to 4 transients (sections 3 and 4, and the trim search): from well
   over an hour to the 67 minutes above.
2. A project-made netlist of the drawn core, which signoff accepts in
   place of Magic's (``extracted = "path"``, if it matches the schematic
   and keeps at least half of Magic's capacitance). A script, run by hand
   on 2026-12-24 at 21:45 UTC and not kept, grounded every coupling
   capacitor under 1 fF to both its nets and merged parallel fingers into
   one device with m and mult. On the osc deck at tt, 0 C, 1.62 V, code
   64, 2 us, alone on the machine, the load time fell from 18.5 s to 8.8 s
   and the factor time from 9.4 s to 1.8 s (36 s to 15 s in all), and the
   settled period was the same to 0.001% (260.65 ns). The first CLK_OUT
   rise after enable came 31 ns earlier (303 ns against 334 ns), so the
   reduced netlist is not the drawn core for wake-up and start-up. Not
   taken: the sign-off would then judge a netlist that the project made,
   for a saving that still leaves the run near 35 minutes.

The whole run of 2026-12-24 started 23:13 UTC, after the start-up and
enoff fixes, took 67 minutes again: 55 minutes for the rows and 11 for the
planted fault. The span of each run folder's files, added up by a short
script run by hand on its build folder, gives about 496 core-minutes: trim
119, enoff 70, the fault's enoff 66, array 50, drift 48, wakeup 45, osc 45,
startup 43, and under 11 for the rest. On eight cores that is a floor of
62 minutes, whatever the order of the queue.

The trim record, already cut from 3.2 us to 2.6 us in attempt 1, was then
held to five settled periods (section 7.7 cut it to two), and no other
bench's record was cut, since each holds what its row needs. Two attempts
are recorded here, not three. The whole run stays over 30 minutes, and
whole_run_time stays pending with its latest figure.

7. The whole run within 30 minutes: third attempt
-------------------------------------------------

``make core-minutes`` (``tools/core_minutes.py``) reads the build folder of
a whole run and prints the core-minutes of each bench and planted fault:
the span of each run folder's files, one core each, two for the flow bench,
and the logic bench's three fits side by side. It printed the table below
on the build folder of the clean-clone CI run of 2026-12-25 started 07:56
UTC on commit 77e4607, the last run before this attempt. That build folder
is no longer on this machine, so only the core-minutes and three of the run
counts were kept.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Core-minutes
   * - trim
     - 33
     - 83.7
   * - fault enable_bypasses_latch (enoff)
     - 14
     - 82.8
   * - enoff
     -
     - 58.2
   * - array
     - 33
     - 44.4
   * - drift
     -
     - 36.9
   * - wakeup
     -
     - 32.3
   * - startup
     -
     - 30.0
   * - osc
     -
     - 29.7
   * - fault ramp_mirror_unit (model)
     -
     - 20.6
   * - model
     -
     - 17.1
   * - fault logic_window_255 (logic)
     -
     - 11.0
   * - logic
     -
     - 7.7
   * - flow
     -
     - 5.1
   * - loop
     -
     - 4.0
   * - headroom
     -
     - 2.2
   * - supply, noise, powerdown, reset
     -
     - 1.5
   * - all
     -
     - 467.1

The spec rows took 45.5 minutes of wall time and the planted faults 44.8.
Every ff_hot run of array took 188 to 286 s, against 9 to 17 s at tt and
ss_cold. The faults ran last, and the enoff reruns of
enable_bypasses_latch ended the run.

The changes below were each measured at one corner and point against the
deck before them, on the extracted core. No frequency moved by more than
0.02% and no other figure by more than 2% of its row's margin.

7.1 The fault on a block bench
''''''''''''''''''''''''''''''

enable_bypasses_latch is now judged on the clock_logic bench (design note
"Clock logic bench"), one transient of 3.23 us of bt_clock_logic alone, 8 to
16 s a point against 367 to 377 s for the two enoff transients that the
fault reran before. Its new row clock_logic_last_pulse is met at every
corner and point (99.999 to 100.000%) and falls to 20.49 to 20.62% under
the fault. enoff keeps last_pulse and pulses_after_disable and no longer
runs under a fault.

7.2 Records as long as their rows need
''''''''''''''''''''''''''''''''''''''

osc runs codes 0 and 127 only (clock_duty names those two) for 2.4 us in
place of codes 0, 64 and 127 for 3.2 us. wakeup records 3.6 us in place of
5.2 us, and its post script fails when fewer than four periods follow the
wake. startup records 12.5 us in place of 15 us, with the same check after
the clock settles. enoff measures the period in its conditioning wake, held
open for it, so its first transient is 2.3 us in place of 3.9 us, and its
second uses a hold of 1 us and a settle of 0.8 us in place of 1.2 us. At
ss_cold, 0 C, 1.62 V each latch still arms after the second CLK_OUT rise of
its wake, so the judged pulse is the third or a later one. The figures
below are from ``signoff sim`` runs of each deck before and after.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Point
     - Before
     - After
     - Margin
   * - clock_duty (45 to 55%), codes 0 / 127
     - tt, 0 C, 1.62 V
     - 50.006 / 50.017%
     - 50.006 / 50.018%
     - 4.983
   * - wakeup (at most 2 us), codes 0 / 127
     - tt, 0 C, 1.62 V
     - 1.0731 / 0.7477 us
     - same
     - 0.9269
   * - wakeup, codes 0 / 127
     - ss_cold, 0 C, 1.62 V
     - 1.3526 / 0.9421 us
     - same
     - 0.6474
   * - startup and startup_clock (at most 2 us)
     - tt, 0 C, 1.62 V
     - 0.3837 us
     - same
     - 1.6163
   * - startup and startup_clock
     - ss_cold, 85 C, 1.98 V
     - 0.5612 us
     - same
     - 1.4388
   * - last_pulse (at least 95%)
     - tt, 0 C, 1.62 V
     - 99.999%
     - 99.998%
     - 4.999
   * - last_pulse
     - ss_cold, 0 C, 1.62 V
     - 99.999%
     - same
     - 4.999
   * - last_pulse
     - ff_hot, 0 C, 1.98 V
     - 99.998%
     - same
     - 4.998
   * - pulses_after_disable (at most 0)
     - the four points above
     - 0
     - 0
     - 0

The osc frequencies, which no row judges, moved by -0.0032% at most (code
127 at tt, 0 C, 1.62 V, 6.062553 to 6.062362 MHz). The time points of each
run fell by 50% (osc), 31% (wakeup), 21 to 25% (startup) and 19 to 27%
(enoff).

7.3 Codes stepped with alter, one session a run
'''''''''''''''''''''''''''''''''''''''''''''''

The trim, drift and model commands start ngspice once for each run in its
interactive mode (``python/bugle_tick/ngspice.py``) and step the code with
``alter`` on the code source, the search itself being
``bugle_tick.trim.trim``. osc and wakeup step the code with ``alter vcode``
in their control blocks; headroom, loop and tcblock alter the seven pin
sources, since the code source's behavioural sources moved their ff_hot
figures in the sixth digit. A transient after an alter starts from a new
operating point at the new code: in osc and wakeup the second code's
waveform equals, at every shared time point, that of a run with alterparam
and reset. The saving is small (a reset costs under a second against 40 to
190 s for a transient); the figures are below.

.. list-table::
   :header-rows: 1

   * - Bench, point
     - Figure
     - Before
     - After
   * - drift, tt, 85 C, 1.62 V
     - code, frequency, drift
     - 71, 3.922386 MHz, -1.7782%
     - 71, 3.922383 MHz, -1.7782%
   * - trim (``make clock``), tt, 27 C, 1.8 V
     - code, error
     - 71, -0.1651%
     - 71, -0.1652%
   * - model, tt
     - model_agreement, model_trim_search
     - -0.0736%, -0.0878%
     - -0.0734%, -0.0878%
   * - headroom, loop, tcblock
     - every printed figure, 27 runs
     - 
     - same to the printed digit

The first version of the session hung in its own test of a missing deck.
After an error, ngspice prints its prompt in front of the next output line,
so the echoed end marker read "ngspice 1 -> @@bugle_tick_done_1" and was
never matched. The session now strips the prompt before it compares a line
with the marker and before it looks for error lines, and its tests cover
a failed source, an unknown command and ngspice ending in the middle.

The logic bench now fits its three corners side by side, three ngspice
sessions of one thread each, and took 4 min 15 s in place of 7.7 min.

7.4 KLU in the DC and AC decks, and array at ff_hot
'''''''''''''''''''''''''''''''''''''''''''''''''''

No DC or AC deck kept every printed figure under KLU (design note "False
steps in the DC sweeps", section 6), so none uses it. array at ff_hot stays
as it was: its sweep needs about 63,000 Newton iterations and 17 gmin
steppings because the OTA's tail current, mirrored back from the core
current, leaves the working point poorly set at 85 C and 1.98 V, and no
start, sweep order or solver kept min_step_lsb to its printed digit.

7.5 The run after
'''''''''''''''''

``make core-minutes`` printed the table below on the build folder of the
clean-clone CI run of 2026-12-25 started 13:09 UTC on commit ef6fa46. That
CI took 86 minutes in all: about 4 minutes for the netlists, the layout and
bt_core, 66.3 minutes for the spec rows of bugle_tick, 15.6 minutes for its
three planted faults and about a minute for the tests.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Core-minutes
     - Longest run, min
   * - trim
     - 33
     - 144.2
     - 5.8
   * - enoff
     - 12
     - 94.3
     - 13.3
   * - drift
     - 12
     - 63.2
     - 6.1
   * - array
     - 33
     - 58.2
     - 6.0
   * - startup
     - 12
     - 35.8
     - 4.8
   * - wakeup
     - 12
     - 33.6
     - 3.7
   * - model
     - 3
     - 32.8
     - 11.4
   * - osc
     - 12
     - 28.5
     - 3.1
   * - fault ramp_mirror_unit
     - 5
     - 22.6
     - 8.7
   * - logic
     - 1
     - 16.5
     - 16.5
   * - fault logic_window_255
     - 2
     - 12.1
     - 12.1
   * - flow
     - 1
     - 9.5
     - 9.5
   * - loop
     - 12
     - 5.5
     - 3.4
   * - headroom
     - 12
     - 2.9
     - 1.3
   * - clock_logic
     - 12
     - 2.6
     - 0.2
   * - fault enable_bypasses_latch
     - 14
     - 2.4
     - 0.2
   * - supply
     - 1
     - 1.7
     - 1.7
   * - noise
     - 3
     - 0.4
     - 0.2
   * - powerdown
     - 3
     - 0.2
     - 0.1
   * - reset
     - 1
     - 0.0
     - 0.0
   * - all
     - 196
     - 567.0
     -

The machine ran slower than in the run before. The trim and drift benches
simulate the same transients in both runs (the same codes, decks and
records), and took 1.72 and 1.71 times as long (144.2 against 83.7 and 63.2
against 36.9 core-minutes). The trim's first transient, at code 64, took
about 80 s here against 37 to 42 s in the run before, both under a full
load. Divided by 1.72, the 567.0 core-minutes are about 330 at the speed of
the run before, against 467.1 there. Of the saving, about 81 core-minutes
are the fault's enoff reruns, 13 osc, 13 wakeup, 9 startup, 8
ramp_mirror_unit and 4 logic_window_255. enoff itself changed little (about
55 against 58.2), and model grew a little (about 19 against 17.1). array,
whose deck did not change, came to about 34 against 44.4, which shows how
far the scaling by one factor can be trusted.

The faults now run as signoff starts them, each with two cores, and
ramp_mirror_unit ends the phase: its three model runs take two rounds.
The spec rows end on array's ten ff_hot mismatch samples and the enoff
runs, which signoff starts last.

7.6 Verdict
'''''''''''

The whole run stays over both aims: 567 core-minutes and 86 minutes on
eight cores here, about 330 core-minutes at the speed of the run before,
against 240 core-minutes and 30 minutes. whole_run_time stays pending with
these figures and this, the third attempt. What is left is mostly
transients of the whole oscillator on the extracted core that the rows
need: trim and drift take 207 of the 567 core-minutes in 45 runs of three
or four transients each, every one long enough for the five settled periods
that the trim measures, and no run of theirs can use another's result.
array's ff_hot sweep is set by a working point that the OTA's tail bias
leaves poorly determined at 85 C and 1.98 V, which a change to the circuit,
not to the deck, would cure.

Every row's worst figure and spread in the run after was compared with the
run before (the README's results table of each run); the before run's
values.csv is no longer on this machine, so the figures at every point were
not compared. The largest moves were clock_duty at ff_hot, 0 C, 1.98 V
(50.043 to 50.060%, 0.3% of its margin), model_agreement at ss_cold
(-0.1541 to -0.1547%, 0.07% of its margin) and trim_reached (0.3665 to
0.3659%, a frequency move of 0.0006%).

7.7 Trim and drift transients as long as they measure
'''''''''''''''''''''''''''''''''''''''''''''''''''''

Section 7.6 left the trim and drift transients as the largest item: each
recorded 2.6 us, about ten periods near 4 MHz, to average five or six after
the three that are skipped. The periods settle within 0.002% after the
second: at tt, 27 C, 1.8 V, code 71 gave 246.78, 250.90, 250.42, 250.41,
250.41 and 250.41 ns (trim run folder of ``signoff sim signoff/bugle_tick.toml
trim --corner tt``, 2026-12-25 15:15 UTC, extracted core). Each transient
now pauses (ngspice's ``stop when time > t``, then ``resume``) and ends once
CLK_OUT has risen six times, so that two periods are averaged after the
three that are skipped, whatever the code's period: the first pause is at
0.6 us, each later one a quarter period past the last rise still missing,
from the last period seen (``bugle_tick.waveform.next_pause``). A pause adds
a time point, so later edges move by a few ps against a run straight
through; the stop time of 8 us is reached only by a clock below 1 MHz, and
the command then stops with an error.

The figures below are from ``signoff sim`` runs of the trim bench at
ss_cold and ff_hot with two mismatch samples each, and of the drift bench
at tt, 85 C, 1.62 V, on commit 83e75ae before the change and on the change,
2026-12-25 15:33 to 15:49 UTC, extracted core, the two trees side by side
with two cores each.

.. list-table::
   :header-rows: 1

   * - Bench, point
     - Figure
     - Before
     - After
   * - trim, ss_cold, 27 C, 1.8 V
     - code, error
     - 105, 0.3268%
     - 105, 0.3270%
   * - trim, ss_cold, sample 1
     - code, error
     - 112, 0.3359%
     - 112, 0.3358%
   * - trim, ss_cold, sample 2
     - code, error
     - 100, -0.2537%
     - 100, -0.2545%
   * - trim, ff_hot, 27 C, 1.8 V
     - code, error
     - 24, -0.0103%
     - 24, -0.0101%
   * - trim, ff_hot, sample 1
     - code, error
     - 37, 0.2265%
     - 37, 0.2265%
   * - trim, ff_hot, sample 2
     - code, error
     - 17, -0.0622%
     - 17, -0.0623%
   * - drift, tt, 85 C, 1.62 V
     - code, frequency, drift, dead time
     - 71, 3.922383 MHz, -1.7782%, 10.3306 ns
     - 71, 3.922433 MHz, -1.7765%, 10.3349 ns

Every search tried the same codes as before. No frequency moved by more
than 0.0013% (the drift point). The four transients of a trim run took 170
to 200 s before and 100 to 125 s after, and the drift run at tt, 85 C,
1.62 V 177 s against 102 s, from its first record to its last.

7.8 The run after the trim and drift records were cut
'''''''''''''''''''''''''''''''''''''''''''''''''''''

``make core-minutes`` printed the table below on the build folder of the
clean-clone CI run of 2026-12-25 started 15:50 UTC on commit db50561. That
CI took 53 minutes in all (15:50:43 to 16:43:41 UTC): about 3.5 minutes for
the netlists, the layout and bt_core, 39.1 minutes for the spec rows of
bugle_tick, 10.6 minutes for its three planted faults and under a minute for
the tests. Its last lines were SIGNOFF PASS for bt_core and for bugle_tick.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Runs
     - Core-minutes
     - Longest run, min
     - In the run of 13:09 UTC
   * - trim
     - 33
     - 61.4
     - 2.4
     - 144.2
   * - enoff
     - 12
     - 48.4
     - 6.5
     - 94.3
   * - array
     - 33
     - 42.9
     - 4.2
     - 58.2
   * - startup
     - 12
     - 29.1
     - 3.7
     - 35.8
   * - drift
     - 12
     - 28.2
     - 2.7
     - 63.2
   * - wakeup
     - 12
     - 27.7
     - 3.1
     - 33.6
   * - model
     - 3
     - 21.5
     - 7.6
     - 32.8
   * - osc
     - 12
     - 20.0
     - 1.9
     - 28.5
   * - fault ramp_mirror_unit
     - 5
     - 15.8
     - 5.9
     - 22.6
   * - logic
     - 1
     - 10.7
     - 10.7
     - 16.5
   * - flow
     - 1
     - 7.3
     - 7.3
     - 9.5
   * - fault logic_window_255
     - 2
     - 7.3
     - 7.3
     - 12.1
   * - loop
     - 12
     - 4.6
     - 2.8
     - 5.5
   * - headroom
     - 12
     - 2.3
     - 1.1
     - 2.9
   * - fault enable_bypasses_latch
     - 14
     - 1.8
     - 0.2
     - 2.4
   * - clock_logic
     - 12
     - 1.7
     - 0.2
     - 2.6
   * - supply
     - 1
     - 1.5
     - 1.5
     - 1.7
   * - noise
     - 3
     - 0.4
     - 0.2
     - 0.4
   * - powerdown
     - 3
     - 0.2
     - 0.1
     - 0.2
   * - reset
     - 1
     - 0.0
     - 0.0
     - 0.0
   * - all
     - 196
     - 332.7
     -
     - 567.0

The machine ran faster than in the run of 13:09 UTC, and not by one factor:
the benches whose decks did not change between the two runs took 1.2 to
1.95 times as long in the run before (loop 1.20, wakeup 1.21, startup 1.23,
flow 1.30, array 1.36, osc 1.43, logic 1.54, enoff 1.95). trim and drift
took 2.35 and 2.24 times as long, more than every unchanged bench but enoff,
which agrees with the 40% that section 7.7 measured with both trees side
by side. So the whole saving cannot be split between the machine and the
change from these two runs alone.

Every row's worst figure was compared with the run of 13:09 UTC (the
README's results table of each run). Only four moved: trim_accuracy at
ss_cold (0.3268 to 0.3270%), clock_typical at tt (-0.1652 to -0.1656%),
and drift and drift_stretch, whose worst point moved from tt, 85 C, 1.62 V
(-1.7782%, now -1.7765%) to ss_cold, 85 C, 1.62 V (-1.7772%). Each is a
frequency move of 0.0017% or less. The thirty mismatch trims span codes 16
to 113 in both runs; code by code they could not be compared, since the
values.csv of the run of 13:09 UTC is no longer on this machine.

7.9 Verdict after section 7.7
'''''''''''''''''''''''''''''

The whole run is still over both aims: 332.7 core-minutes and 53 minutes
of CI on eight cores, of which 49.7 minutes are the bugle_tick sign-off,
against 240 core-minutes and 30 minutes. whole_run_time stays pending with
these figures; the attempts of sections 6 and 7 are the three recorded.
What is left is spread over transients that the rows need: enoff's five
judged wakes at twelve points (48.4), array's ff_hot mismatch sweeps,
whose working point the OTA's tail bias leaves poorly set (section 7.4),
startup's supply ramps (29.1) and wakeup's codes 0 and 127 (27.7).

7.10 The run after the chopped comparator
'''''''''''''''''''''''''''''''''''''''''

The clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
(``bash .ci/run`` with an empty HOME, CI=true) took 55 minutes, with the
bugle_tick spec rows at 40.9 minutes and its three planted faults at 10.6
minutes. ``make core-minutes`` on its build folder gave 349.0 core-minutes.
The benches are the same as in the run of section 7.8. The design's change
in this step (chopped comparator, trip latch, three rows more) moved them
as below, in core-minutes.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - 15:50 UTC run
     - 21:02 UTC run
   * - trim
     - 61.4
     - 62.8
   * - enoff
     - 48.4
     - 55.8
   * - array
     - 42.9
     - 41.5
   * - startup
     - 29.1
     - 31.0
   * - drift
     - 28.2
     - 30.6
   * - wakeup
     - 27.7
     - 29.6
   * - model
     - 21.5
     - 25.1
   * - osc
     - 20.0
     - 19.6
   * - all
     - 332.7
     - 349.0

whole_run_time stays pending with these figures. The new rows trim_duty,
reset_release and reset_one_edge read the trim and osc benches' own
transients and add no run.
