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
periods near 4 MHz after the three that are skipped. KLU is not used in the
DC, AC and noise decks: ngspice refuses a noise analysis under KLU, and DC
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
loop, tcblock and powerdown benches at tt on the extracted core.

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

The trim record, already cut from 3.2 us to 2.6 us in attempt 1, cannot be
cut further without measuring fewer than five settled periods, and no other
bench's record was cut, since each holds what its row needs. Two attempts
are recorded here, not three. The whole run stays over 30 minutes, and
whole_run_time stays pending with its latest figure.
