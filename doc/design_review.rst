..
   ---------------------------------------------------------------------------
   design_review.rst  design review findings and their coverage
   ---------------------------------------------------------------------------

========================
bugle-tick design review
========================

bugle-tick is a trimmed 4.000 MHz RC relaxation oscillator on SKY130. Before
any design work, its plan was given with the specification alone to
independent reads that had no part in it, each hunting one kind of failure
(ordinary operation, limits and mode changes, budgets). The reads worked from
the kit's model files and by hand and ran no simulation, so every figure below
is a hand estimate that a run must confirm. Where a simulation disagrees, the
simulation wins.

The kit figures behind DR-1, DR-3, DR-4, DR-5 and DR-9 were checked against
the model files before the plan was changed. DR-6, DR-7, DR-8 and DR-10 rest
on the reads' arithmetic and the kit's Liberty tables, which were not
rechecked. The architecture carries every fix of DR-1 to DR-10, and no limit
of the specification was eased.

1. Findings
===========

The findings of the review are listed in the table below. The four points are
the crossings of 0 and 85 C with 1.62 and 1.98 V. Each status in this
document gives the figure of the clean-clone CI run of 2026-12-25 started
21:02 UTC on commit 2686b4d (``bash .ci/run`` with an empty HOME and
CI=true), read from its report, its values.csv and its run folders, unless
it names another run. That run ended in SIGNOFF PASS for bugle_tick and
bt_core. In it bt_core ran on its extracted netlist and the mirror,
comparator and clock logic on their schematics. signoff's table labels such
rows "on the schematic" because of the blocks without layout, and this
document gives them as figures of the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 18 8

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
     - Status
   * - DR-1
     - serious
     - The kit's corners move R·C of a fixed code from 0.767 (ff_hot) to
       1.263 (ss_cold) of typical, so R must span 0.79 to 1.30 of R_tt before
       any other term. A 0.5 kΩ step over codes 8 to 119 gives 53 kΩ of the
       58 to 63 kΩ needed, and no step near 0.4% can reach.
     - A step of about 0.56% of R_tt (unit about 0.57 kΩ) with the typical
       code near 74, R(8) ≥ 1.37·R_tt and R(119) ≤ 0.75·R_tt. The
       specification's step of about 0.4% is a description, not a limit row.
     - array (R(8) and R(119) against the trimmed R at every corner),
       trim_code and trim_reached
     - met: R(8) is 1.406 to 1.409 R(74) and R(119) is 0.720 to 0.723
       R(74) at the three corners (array). The nominal trims end on codes
       76 (tt), 110 (ss_cold) and 29 (ff_hot), and the thirty mismatch
       samples on codes 24 to 111
   * - DR-2
     - serious
     - The largest relative step is about 0.75%, at code 119. Half of it plus
       the 0.1% resolution of a one-edge count over 256 µs is 0.47%, which
       leaves almost no margin to 0.5%.
     - The search counts both edges of CLK_OUT (2048 at 4.000 MHz, 0.05%),
       then compares the final code with the next code up and keeps the
       nearer.
     - model_trim_search at ss_cold, and a logic_bench case with a 0.75% step
       near code 119
     - met: model_trim_search -0.268% at worst (ss_cold, code 109), and
       logic_bench passes ten of ten cases, two of them on a model with a
       0.75% step from code 119 to 120
   * - DR-3
     - serious
     - A replica diode gives the TC device a positive coefficient, which adds
       to the poly drift (about −3.2% at tt, 85 C). With the gate at VREF,
       nfet_01v8 is below threshold and nfet_01v8_lvt has only 0.04 to 0.15 V
       of overdrive, so a share sized at tt over-compensates at ss, 0 C (−1.3
       to −3.1%).
     - The replica is dropped. A small bias amplifier on a poly divider holds
       the gate near 0.65 V, a fixed multiple of VREF (overdrive ≥ 0.15 V at
       ss, 0 C). The share is sized for the least worst-case drift over tt, ss
       and ff at 0 and 85 C and budgeted at 1.3%. Simulation put 0.65 V
       near the device's zero-coefficient point, so V_TC is 1.2 VREF, about
       0.59 V (design note "TC device bias").
     - drift at every corner and the four points, and loop (phase margin of
       the bias amplifier)
     - met: drift -1.915% at worst (ff_hot, 85 C, 1.98 V), and the TC bias
       loop keeps 62.3 deg of phase margin at worst (ff_hot, 85 C, 1.98 V)
   * - DR-4
     - serious
     - The res_high_po head has no temperature coefficient in the kit. The
       planned 1.41 µm by 0.96 µm unit is 44% head, so the string has about
       287 ppm/K instead of 514, and the TC device over-compensates by about
       1.2% at 85 C.
     - Units are 2.85 µm wide and about 4 µm long (head about 20%). The TC
       device is sized from a simulation of the real units. The units are
       now three segments of 2.85 um by 0.52 um (A-1).
     - array at 0 and 85 C (coefficient of the string)
     - not measured in the CI run: the array row runs at each corner's own
       point and prints no coefficient, and the tcblock bench, which gives
       it, has no row and was not run (design note "TC device and trim unit
       comparison" for its last run)
   * - DR-5
     - serious
     - pfet_01v8 has a threshold of 1.05 to 1.1 V in magnitude at ss, 0 C. A
       mirror diode of that device needs about 1.2 V, which pulls the follower
       drain to about 0.42 V, below V_R (0.5 V), and leaves the tails about 0.05 V.
       The loop rails at 0 C and 1.62 V.
     - The mirror and every PMOS biased from its gate are pfet_01v8_lvt. The
       pairs stay short pfet_01v8 with the n-well at their common source, to
       keep the OTA's output-side device saturated at ff, 85 C. The tails run
       in moderate inversion. The comparator's pair became pfet_01v8_lvt
       (design note "Comparator load on RAMP").
     - headroom (saturation), V_DS − V_DSAT ≥ 50 mV for pairs, tails and
       mirror at every corner and the four points
     - met: saturation 57.7 mV at worst (ff_hot, 0 C, 1.62 V, code 0, the
       mirror's input device)
   * - DR-6
     - serious
     - ss_cold trims near codes 108 to 119, where switches sized at 5% of
       their segment make about 3% of R. Their gates follow VDD, so at 85 C
       and 1.62 V their resistance rises about 45% and frequency moves about
       −1.3%, far beyond the switches' share of the drift budget.
     - R_on,k ≤ 0.01·2^k·R_u at ss, 85 C, 1.62 V (LSB switch about 100 to
       200 µm wide at L = 0.15 µm), sized for the highest code of any corner.
       Phase margin is rechecked at code 127.
     - array at codes 8 and 119 at the four points (current change ≤ 0.3%),
       drift at ss_cold, 85 C, 1.62 V, and loop at code 127
     - met in part: drift at ss_cold, 85 C, 1.62 V is -1.828% at code 110,
       and the loop keeps 62.3 deg at worst over codes 0 and 127. The array
       row runs at each corner's own point, so the current change at codes
       8 and 119 over the four points was not measured in the CI run
   * - DR-7
     - serious
     - Kit-cell delays grow 25 to 40% from 1.95 to 1.62 V. With 3 to 4 ns of
       the 6 ns dead time in kit cells, frequency moves about 1% with supply.
     - The reset width comes from a delay biased by the mirror, which follows
       I as the comparator does. Kit cells in the loop stay under 1 ns, and
       dead time has its own supply line in the drift budget.
     - osc (dead time at 1.62 and 1.98 V), drift at ss_cold, 1.62 V
     - met: osc dead time 6.16 to 16.31 ns at 1.62 V and 6.13 to 16.57 ns
       at 1.98 V over the corners, codes and temperatures; drift at
       ss_cold, 1.62 V is +0.074% at 0 C and -1.828% at 85 C
   * - DR-8
     - serious
     - At code 0 on ss_cold the output period is about 0.41 µs. The planned
       0.5 µs of settling plus four periods is 2.1 µs, above the
       specification's 2 µs, and the loop is slowest there because every bias
       follows the low current.
     - EN low holds RAMP at ground, so the first ramp is whole. The loop
       settles within 0.6 µs at code 0 on ss_cold, and wake-up is that plus at
       most two periods, 1.5 µs or less.
     - wakeup at ss_cold, code 0, 0 C, 1.62 V, printing wake_us and the first
       four periods
     - met: wakeup 1.371 us at worst (ss_cold, code 0, 0 C, 1.62 V), 0.964
       us at code 127 there; the first four periods at code 0 are 478, 460,
       460 and 460 ns
   * - DR-9
     - serious
     - With the kit's PMOS matching (5.9 mV·µm for pfet_01v8, 10.9 mV·µm for
       pfet_01v8_lvt), 20 µm² mirror devices at 0.2 V overdrive give about
       1.9% σ of current. That is about ±6 codes at the worst of ten samples,
       outside the trim window.
     - Mirror devices are sized for 0.6% σ or less (a few hundred µm² each)
       and the pairs for 1 mV σ offset or less. The trim window keeps ±2% for
       the worst sample.
     - trim_code and trim_reached, 10 samples at every corner
     - met on the extracted core: the thirty samples trim to codes 24 to
       111, within 0.357%. The mirror units are still 20 um^2 (W=5 L=4),
       and the comparator is chopped in place of a larger pair (section 7,
       B-1 and B-2). The schematic run is in section 7, B-3
   * - DR-10
     - minor
     - 45 trims (3 plain, 30 mismatch, 12 drift) of 8 transients each take
       about 84 CPU-minutes, about 28 minutes of CI with layout and flow. A
       planted fault judged on a trim or drift row reruns every corner and
       overruns.
     - The trim command predicts the code from the array's DC sweep and one
       ramp transient, then steps until the error changes sign and keeps the
       nearer code, about 3 transients per trim. Faults aim at short benches
       only (loop, array, osc, powerdown).
     - time per bench from the first whole run's report, whole CI 30 minutes
       or less
     - open, on the pending list (whole_run_time): trims took 3 to 4
       transients each, and the whole of CI about 55 minutes on 8 cores
       (section 7, B-6). The three planted faults took 2.0
       (enable_bypasses_latch, clock logic bench), 8.1 (logic_window_255,
       logic bench) and 15.9 core-minutes (ramp_mirror_unit, model bench)

2. Second review
================

A second review of the plan found the three cases below (SR-1 to SR-3). The
first two held for the plan and are fixed in the clock logic, each with a row
of the project's own configuration. The third stood on the pending list
until the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 32 34 20 8

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - SR-1
     - With EN high during the VDD ramp, RAMP can pass VREF before the
       comparator works. A reset fired once on the comparator's rising edge
       then never fires again, and CLK_OUT stays static while the core current
       looks settled, so the startup row passes.
     - The reset is held for as long as the comparator output is high, and the
       delay of DR-7 sets only its minimum width. The reset is now a trip
       latch that CMP sets and the extension clears, and it ignores CMP
       until RST has fallen (note "Reset after a chopped trip").
     - startup, timed to a settled CLK_OUT period and not only to a settled
       core current
     - met: startup_clock 0.585 us at worst (ss_cold, 0 C, 1.62 V) after
       a 10 us supply ramp with EN tied high, RAMP starting at 0.8 V
   * - SR-2
     - EN falling just after CLK_OUT rises cuts the high phase to a runt
       pulse.
     - EN passes through a latch that is transparent only while CLK_OUT is
       low, and the oscillator stays powered until the latch clears, so a
       fall just after a rise leaves the last pulse whole. A fall just
       before a rise can still leave a runt pulse.
     - a bench that steps EN low at several phases of CLK_OUT and reports the
       shortest last pulse
     - met: last_pulse 99.867% at worst (ss_cold, 0 C, 1.98 V) and no pulse
       after EN falls at any corner and point. The planted fault
       enable_bypasses_latch drops clock_logic_last_pulse to 20.503% (ff_hot,
       85 C, 1.98 V), so it is caught
   * - SR-3
     - The specification binds accuracy after trim and drift on the extracted
       core, but the first configuration judges schematics.
     - A configuration of kind analog for the drawn core bt_core runs
       trim_accuracy and drift on its extracted netlist inside the whole
       oscillator. trim_code stays on the schematic, and every figure names
       the netlist it came from.
     - trim and drift in the bt_core configuration. Until bt_core is drawn,
       both rows stand in the pending list as not yet judged on the extracted
       core.
     - met: bt_core's own configuration passes drc, lvs (720 devices and 22
       ports) and core_monotonic (0.462 LSB at worst, ff_hot, 0 C, 1.98 V),
       and every row of the whole circuit ran on the extracted core (R-7)

3. Revision A
=============

The first whole run met the typical corner and missed the others. The plan
was revised as below (A-1 to A-5), and that step built each revision. The
statuses give the figures of the CI run named in section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 22 8

   * - ID
     - Failing case
     - Fix taken
     - Covered by
     - Status
   * - A-1
     - The TC device (gate 1.2 VREF, about 24 kOhm) left triode at ss, 0 C,
       so ss_cold ended at code 127 at -7.8% and its array was not
       monotonic. Its coefficient changed along the temperature range.
     - Units of three 2.85 um by 0.52 um segments, 56% head, which halves the
       string's coefficient. The TC device is 16 um by 2 um, gate still
       1.2 VREF from the bias amplifier, so it stays in triode. 95 fixed
       units. Compared on a block bench over ss, tt and ff at 0, 27 and
       85 C (note "TC device and trim unit comparison"). The array now has
       99 fixed units and a TC device of 16.8 um by 2 um (note "Corner
       crossings").
     - tc_triode_margin (new row), trim_monotonic, trim_monotonic_mismatch
       (new row, ten samples), drift, tcblock bench
     - met: tc_triode_margin 24.7 mV at worst (ss_cold, 0 C, 1.62 V),
       trim_monotonic 0.461 LSB (ff_hot) and trim_monotonic_mismatch 0.420
       LSB (tt sample 7) at worst, ss_cold trims to code 110, drift -1.915%
       at worst. The tcblock bench has no row and was not run in the CI run
   * - A-2
     - Ten samples at tt spread over codes 50 to 83, about +-10%; the
       comparator's pair gave about 11 mV sigma.
     - OTA and TC-bias pairs enlarged (W=160 and W=80 at L=0.35). The
       comparator was rebuilt with a threshold replica, but its whole
       offset is still 22.1 mV sigma. A larger mirror was tried and dropped
       (note "Mismatch budget"). The window is centred on the midpoint of
       ff_hot's and ss_cold's codes. The comparator is now chopped on PH
       and the window is centred by ratio (section 7, B-1 and B-3).
     - trim_code, trim_reached (ten samples at every corner)
     - met on the extracted core: the thirty samples trim to codes 24 to
       111, within 0.357%. The schematic run is in section 7, B-3
   * - A-3
     - Frequency fell 0.77% from 1.62 to 1.98 V at tt, 85 C; the comparator's
       trip point moved 4.8 mV.
     - The comparator's second stage ends on a threshold replica, so its
       trip point moves 0.22 to 0.70 mV from 1.62 to 1.98 V. The reset
       extension was not changed. It now clears a trip latch and charges
       from ground through three bias units, so it grows with VDD (note
       "Reset after a chopped trip").
     - drift at 1.62 and 1.98 V; comparator bench
     - met: drift -1.915% to +0.747% over every corner and point, the worst
       at ff_hot, 85 C, 1.98 V. The comparator bench has no row and was not
       run in the CI run (its supply figures are in the design note
       "Comparator offset, supply and temperature")
   * - A-4
     - The trim command raised an error on a sample whose first guess was
       40 codes off.
     - The search keeps a bracket, steps near a predicted crossing and
       bisects otherwise, in at most ten transients, and ends on the nearer
       code or a range end (note "Trim search far from its first guess").
     - tests in tests/test_trim.py; every trim of the whole run
     - met: every one of the 33 trims ended, in 3 or 4 transients, and make
       test passed 330 tests
   * - A-5
     - The mirror's input cascode was 6.6 mV short of the saturation row at
       ff, 85 C, 1.98 V.
     - The cascode bias diode is W=1.5 L=4, and the pairs' followers are
       wider so the amplifiers' output sides keep their margin at 85 C.
     - saturation
     - met: saturation 57.7 mV at worst (ff_hot, 0 C, 1.62 V, the mirror's
       input device). The comparator's tail cascodes were removed earlier
       (note "Comparator tail headroom")

4. Review of revision A
=======================

The review of revision A found R-1 to R-7. Their handling is below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 22 8

   * - ID
     - Failing case
     - Fix taken, or reason for none
     - Covered by
     - Status
   * - R-1
     - The triode rule and the drift budget conflict at the old string's
       coefficient.
     - Head share 56%, so the string needs little compensation and the TC
       device stays wide and near its zero-coefficient bias. The kit's
       statement that the head has no coefficient is recorded as a risk.
     - tc_triode_margin, drift, tcblock
     - met: tc_triode_margin 24.7 mV and drift -1.915% at worst. The
       stretch row drift_stretch is missed (section 6, M-9), and tcblock was
       not run in the CI run
   * - R-2
     - A replica gate bias gives a positive coefficient or follows C.
     - No replica; the gate stays 1.2 VREF from the bias amplifier.
     - drift
     - met: -1.915% at worst (ff_hot, 85 C, 1.98 V)
   * - R-3
     - The mismatch budget named two terms; with every term it reaches
       about 1% sigma, and a re-centred window leaves ff_hot's worst sample
       near code 3.
     - Every term budgeted (note "Mismatch budget"), window centred on the
       midpoint of ff_hot's and ss_cold's codes. The window is now centred
       by ratio and the comparator chopped (section 7, B-1 and B-3).
     - trim_code, trim_reached
     - met on the extracted core: codes 24 to 111, and -0.357% at worst
       (ss_cold sample 5). The schematic run is in section 7, B-3
   * - R-4
     - A large mirror slows PBIAS at wake-up.
     - The mirror units stay W=5 L=4; the mirror was not enlarged.
     - wakeup, powerdown_current
     - met: wakeup 1.371 us at worst (ss_cold, code 0, 0 C, 1.62 V),
       powerdown_current 68.1 nA at worst (ff_hot)
   * - R-5
     - Supply terms exceed a 0.3% budget.
     - Budgeted at 0.5%; the comparator's trip point now moves under 1 mV.
       The extension was reworked in revision B (section 7, B-4).
     - drift at both supplies
     - missed at one case: from 1.62 to 1.98 V the osc bench's frequency
       moves -0.230% to +0.519% over the corners, temperatures and codes 0
       and 127, over 0.5% only at ss_cold, 0 C, code 127. At the trimmed
       codes drift moves -0.21 to +0.48 points between the supplies
       (section 7, B-4)
   * - R-6
     - Renumbered devices in the extracted core cannot be probed by name.
     - The headroom bench prints every device's operating point, and its
       post script finds the core's pairs and TC device by their terminal
       nets (python/bugle_tick/netlist.py, with tests).
     - saturation, tc_triode_margin
     - met: both rows found the core's devices by net on the extracted core
       at every corner and point (57.7 mV and 24.7 mV at worst)
   * - R-7
     - With the layout listed, trim_code and trim_reached run on the
       extracted core.
     - bt_core is listed with its layout in signoff/bugle_tick.toml, so
       every row of the whole circuit runs on its extracted netlist. The
       transient decks use KLU, a 1 ns step ceiling and a 1 fC charge
       tolerance, and the trim search refits its guess from two
       transients (note "Transient step and solver"). The MIM capacitor was
       resized for the extracted RAMP capacitance (note "Extracted RAMP
       capacitance"). The schematic run of trim_code and trim_reached is
       the one of 14:50 UTC in A-2.
     - every row; whole_run_time on the pending list (67 minutes in the
       runs of 17:37 and 23:13 UTC; 53 minutes for the whole of CI in the
       clean-clone CI run of 2026-12-25 started 15:50 UTC)
     - met: every row of the whole circuit ran on the extracted core. The
       schematic run of trim_code and trim_reached of revision B is in
       section 7, B-3, and the run's time in B-6

5. Whole run on the extracted core
==================================

The first whole run with bt_core on its extracted netlist (started
2026-12-24 17:37 UTC, 67 minutes on 8 cores) found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 22 8

   * - ID
     - Failing case
     - Fix taken, or reason for none
     - Covered by
     - Status
   * - X-1
     - The extracted core ran 6.1% slower at code 64 (70 fF of RAMP
       capacitance beyond the MIM model's area term).
     - MIM capacitor 23.3 um square in place of 24 um (note "Extracted
       RAMP capacitance"). It is now 23.95 um square, with RAMP's wiring
       kept local in the drawn core (section 7, B-3).
     - trim_code, trim_reached, trim_accuracy
     - met: nominal codes 110, 76 and 29 (ss_cold, tt, ff_hot), samples on
       codes 24 to 111, trim_accuracy +0.362% at worst (ss_cold)
   * - X-2
     - KLU with a 1 ns step let a divider flip-flop change state with no
       clock (duty 42.1% at tt, code 0).
     - Charge tolerance 1 fC in every transient deck (note "Transient step
       and solver").
     - clock_duty
     - met: 50.064% to 50.805%, the worst at ff_hot, 85 C, 1.98 V
   * - X-3
     - Start-up after a supply ramp took 3.34 us at ss_cold, 0 C, 1.62 V.
     - The TC amplifier's compensation MIM on og2 8 um square in place of
       12 um, so that the TC bias bootstraps before the start-up kick lets
       go (note "Start-up after a supply ramp on the extracted core"); the
       TC loop keeps 62.3 degrees of phase margin at worst in the whole
       run of 23:13 UTC.
     - startup, startup_clock, loop_phase_margin
     - met: startup and startup_clock 0.275 to 0.585 us over the twelve
       points, the worst at ss_cold, 0 C, 1.62 V; loop_phase_margin 62.3 deg
       at worst (TC loop, ff_hot, 85 C, 1.98 V)
   * - X-4
     - The enoff bench's planned falls missed their phase at ff_hot, 0 C,
       1.98 V, so last_pulse, pulses_after_disable and the fault
       enable_bypasses_latch had no value there.
     - Each judged wake plans its own fall from a CLK_OUT rise of its own,
       in the same transient (note "Enable falls off their planned
       phase").
     - last_pulse, pulses_after_disable, enable_bypasses_latch
     - met: falls at phases 0.102 to 0.903, last_pulse 99.867% or more and
       no late pulse at the twelve points; enable_bypasses_latch is caught by
       clock_logic_last_pulse (20.503%)

6. Model, trim search and datasheet
===================================

The step that added the model, the trim search with its flow, the error
budget and the datasheet found the cases below, and carries the items that
the corners step left open. Each status gives the figure of the CI run
named in section 1 unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 22 8

   * - ID
     - Failing case
     - Fix taken, or reason for none
     - Covered by
     - Status
   * - M-1
     - The model bench's search top held rst_n low from time zero and
       enabled the model later, so the flip-flops of the oscillator's clock
       domain never saw their reset and the search at ss_cold waited at
       trim 64 until the time-out (note "Trim search benches in Icarus").
     - The top drops rst_n 1 ns after the start. The fault was the
       testbench's, and an asynchronous reset held low clears the
       flip-flops in silicon.
     - model_trim_search, logic_bench (reset in the middle of a search)
     - met: the searches end on codes 76, 109 and 33 (tt, ss_cold, ff_hot),
       within 0.268%, and logic_bench passes its case reset_mid_search
   * - M-2
     - The model left its low half period with a ``break``, which Icarus 12
       refuses, and CI falls back to Debian's Icarus where none is found.
     - The high half runs only while enable is still high, with no
       ``break``. Both Icarus 12 and 13 compile the model and the search.
     - model bench, logic bench
     - met: both benches ran and passed in the CI run
   * - M-3
     - The logic bench accepts a final code whose count lies within one
       count of the nearest code's. The search counts two separate windows
       for a final pair, each off by up to one count, so a target within
       one to two counts of the midpoint between two codes could fail a
       case by chance.
     - None taken. No case of the bench lies that close to a midpoint,
       and the allowance is the search's own resolution of 0.05%.
     - logic_bench
     - open, no case affected: ten of ten cases pass
   * - M-4
     - The model is fitted at each corner's own temperature and supply,
       while the trim bench trims at 27 °C and 1.8 V, so at ff_hot the
       search on the model ends on code 27 and the trim bench on code 24.
     - None needed. model_trim_search judges the search on the corner's
       model, and trim_accuracy judges the trim on transistors.
     - model_trim_search, trim_accuracy
     - met: −0.268% to +0.100% on the model, whose search ends on code 33
       at ff_hot, and −0.154% to +0.362% on transistors, whose trim ends on
       code 29 there
   * - M-5
     - ``make check-generated`` dry-ran the planted faults on a copy of
       xschem/ and layout/ alone, so the logic fault, which patches rtl/,
       could not apply.
     - The target copies every folder that the patches name.
     - make test
     - met: make test dry-ran the five patches of tests/faults and passed
       330 tests
   * - M-6
     - The whole run takes more than the 30 minutes that CI aims at
       (pending row whole_run_time).
     - Three attempts are recorded in the design note "Transient step and
       solver", sections 6 and 7: KLU and a 1 ns step ceiling, the enable
       latch fault on a block bench, one ngspice session a run with codes
       stepped by alter, records cut to what their rows read.
     - the whole CI run; ``make core-minutes``
     - open, on the pending list: 349.0 core-minutes for bugle_tick and
       about 55 minutes for the whole of CI on eight cores, against 240
       core-minutes and 30 minutes (section 7, B-6)
   * - M-7
     - The comparator's offset is 22.1 mV σ against the plan's 2 mV, and the
       untrimmed frequency spreads 3.8% to 4.1% σ over the mismatch samples
       (error budget of the datasheet, section 5).
     - Not mended in this step. Chopping by the divider's phase is the
       plan's revision B-1, since built (section 7).
     - trim_code, trim_reached
     - open, on the pending list (comparator_targets) for the comparator's
       delay. The offset is chopped out of the period (section 7, B-1), and
       the thirty samples trim to codes 24 to 111 on the extracted core
   * - M-8
     - At ss with low resistors and capacitors, 0 C, 1.62 V, code 127, the
       TC device's triode margin is −6.66 mV on the schematic (note "Corner
       crossings").
     - Not mended in this step. Revision B mends the nominal case (section
       7, B-5).
     - the crossings configuration, run outside CI
     - open, on the pending list (crossing_ss_rclow_headroom): +3.32 mV on
       the nominal schematic and -13.2 to +20.9 mV over ten samples, four
       below zero, in the note's runs of the crossings configuration, which
       were not rerun in the CI run
   * - M-9
     - The stretch rows miss: jitter 0.087% at ff_hot against 0.05% (an
       estimate from ``.noise``), drift −1.78% at tt, 85 C, 1.62 V against
       ±1%.
     - None taken in this step. Both gate nothing.
     - jitter, drift_stretch
     - open, on the pending list (jitter_stretch, drift_stretch): jitter
       0.0839% at worst (ff_hot, an estimate from ``.noise``), drift_stretch
       -1.915% at worst (ff_hot, 85 C, 1.98 V) with six of twelve points
       outside ±1%

7. Revision B
=============

The whole run on the extracted core met every binding row, but runs outside
CI showed that the trim window held by the draw of mismatch samples and not
by design. Revision B of the plan chops the comparator on the divider's
phase, centres the window by ratio on both netlists, and closes the supply
and crossing items that the corners step left open. Its items and what was
built for each are listed in the table below, with the figures of the CI run
named in section 1 unless a status names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 22 8

   * - ID
     - Failing case
     - Fix taken, or reason for none
     - Covered by
     - Status
   * - B-1
     - The comparator's offset, 22.1 mV σ, spread the untrimmed frequency
       by about 4% σ, and on the schematic ff_hot's samples needed codes
       below 8.
     - nfet_01v8 switches swap RAMP and VREF at the pair's gates on PH
       (CLK_OUT), and an xor2_1 of the comparator's output with PH gives
       CMP, so the offset lengthens one ramp and shortens the next. The
       second stage's NMOS loads and copies are built from a 1.5 um finger
       at L=1.5 (note "Comparator offset, supply and temperature"). The
       reset is a trip latch that CMP sets (nand3b_4) and the extension
       clears (nand2_1). HOLD charges from ground through three bias units
       of I/4 while RST is high, and the dump turns on through
       dlygate4sd1_1 and nor2_1 only after RST has fallen. This guards
       against three failures seen with the chopper: the extension followed
       CMP's width, a second CMP pulse inside the reset emptied HOLD again,
       and a runt reset clocked the divider twice (note "Reset after a
       chopped trip").
     - trim_duty (new row, the trim bench's final transient, ten samples at
       every corner, 45 to 55%), clock_duty, reset_release and
       reset_one_edge (new rows on the osc bench), comparator bench with 20
       samples at tt
     - met: trim_duty 48.80% to 52.14%, the worst at ff_hot sample 1;
       clock_duty 50.81% at worst (ff_hot, 85 C, 1.98 V); reset_release
       2.02 mV at worst (ff_hot, 0 C, 1.98 V); every reset toggles the
       divider once. The comparator bench has no row and was not run in the
       CI run. The note's run with 20 samples at tt (``signoff sim
       signoff/bugle_tick.toml comparator --corner tt --samples 20``) gives
       14.74 / 14.75 mV σ in phase 0 / 1, 0.011 mV σ for the mean of the
       phases and a RAMP charge change of 1.54 fC from 0 to 85 C against
       1.7 fC. Its delay of 5.28 / 6.95 ns at tt misses the plan's 3 ns and
       is open, on the pending list (comparator_targets)
   * - B-2
     - The mirror's ratio, about 1.9% σ, is the largest mismatch term left
       once the comparator is chopped.
     - None taken. The mirror keeps its W=5 L=4 units, so PBIAS and wake-up
       are unchanged (B-R1).
     - wakeup, powerdown_current, trim_code and trim_reached
     - met: wakeup 1.371 us at worst (ss_cold, code 0, 0 C, 1.62 V),
       powerdown_current 68.1 nA at worst (ff_hot). The thirty samples
       trim within five codes of their corner's nominal code
   * - B-3
     - The schematic and the extracted core differed by about ten codes
       (67 fF of RAMP wiring), and the window was centred on codes.
     - RAMP's wiring in the drawn core is kept local, which takes the
       extracted RAMP capacitance from 70.4 fF to 8.8 fF, and the capacitor
       is 23.95 um square (note "Extracted RAMP capacitance"). 99 fixed
       units leave the nominal codes about 8% of frequency from both ends
       of the window (note "Trim window centred by ratio").
     - trim_code and trim_reached on the extracted core; one run of
       ``signoff sim signoff/bugle_tick.toml trim --schematic --samples 10``
       at every corner
     - extracted core, met: nominal codes 29 (ff_hot), 76 (tt) and 110
       (ss_cold), the thirty samples on codes 24 to 111, trim_reached
       -0.357% at worst (ss_cold sample 5). By the note's definition, from
       the nominal trims' DC sweeps, ff_hot lies 9.25% above code 8 and
       ss_cold 7.73% below code 119. Schematic, met: nominal codes 27,
       75 and 108, samples on codes 22 to 109, trim_reached -0.356% at
       worst (ss_cold sample 8), trim_duty 48.75% to 51.50%. These come
       from one run of the command above, started 21:58 UTC after the CI
       run on the same circuits (commit 32a7ef0), whose DC sweeps put
       ff_hot 8.39% above code 8 and ss_cold 9.48% below code 119
   * - B-4
     - From 1.62 to 1.98 V the frequency rose 0.4 to 0.8% at 0 C, over the
       0.5% that the supply terms are given, and drift at tt, 85 C, 1.62 V
       was -1.78%.
     - The extension ends at its inverter's threshold, about half of VDD,
       and now charges from ground, so it grows with VDD and offsets the
       kit cells' and the comparator's delays, which shrink with it (note
       "Reset after a chopped trip").
     - drift at both supplies; the osc bench's frequency and dead time at
       both supplies
     - open, on the pending list (drift_margin_tt_85c_1v62): drift met,
       margin not kept. At 85 C, 1.62 / 1.98 V drift is
       -1.893% / -1.914% at tt, -1.828% / -1.637% at ss_cold and
       -1.710% / -1.915% at ff_hot. At tt, 85 C, 1.62 V it is 0.11 points
       further from zero than the -1.78% before this step. The osc bench's
       frequency moves -0.230% to +0.519% from 1.62 to 1.98 V, over 0.5%
       only at ss_cold, 0 C, code 127 (pending row supply_terms_ss_cold_0c).
       The 0.5% of the supply terms is not a row
   * - B-5
     - The TC device's triode margin was −6.66 mV at ss with low resistors
       and capacitors, 0 C, 1.62 V, code 127.
     - 99 fixed units in place of 95, and a TC device of 16.8 um in place of
       16 um (note "Corner crossings"). The case is not a project row,
       because a corner of the project's own would add ss_rclow to every
       row of the configuration.
     - ``signoff sim signoff/crossings/crossings.toml headroom --corner
       ss_rclow``, nominal and with ten samples, run outside CI;
       tc_triode_margin at the sign-off corners
     - open, on the pending list (crossing_ss_rclow_headroom): +3.32 mV on
       the nominal schematic, and -13.2 to +20.9 mV over ten samples with
       four below zero, in the note's runs, which were not rerun in the CI
       run. tc_triode_margin in the CI run is 24.7 mV at worst (ss_cold,
       0 C, 1.62 V), met
   * - B-6
     - The whole run took about 496 core-minutes, and the planted fault
       enable_bypasses_latch reran the enoff bench at twelve points.
     - Section 6, M-6. The fault is judged on the clock logic bench, and the
       benches step their codes with alter in one ngspice session (note
       "Transient step and solver").
     - whole_run_time; ``make core-minutes``
     - open, on the pending list (whole_run_time): 349.0 core-minutes for
       bugle_tick and 9.3 for bt_core (``python3 tools/core_minutes.py``
       on each build folder of the CI run), with 40.9 minutes of spec and
       10.6 of faults. CI took about 55 minutes on eight cores, against 240
       core-minutes and 30 minutes

8. Review of revision B
=======================

The review of revision B worked cases through the plan by reading and
arithmetic, ran no simulation, and found B-R1 to B-R5. Their handling is
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 30 20 8

   * - ID
     - Severity
     - Failing case
     - Fix taken, or reason for none
     - Covered by
     - Status
   * - B-R1
     - serious
     - One larger unit size for all 26 units on PBIAS (about 2080 um^2 of
       gate at W=10 L=8) puts about 11 pF on PBIAS. At ss_cold, code 0,
       0 C, 1.62 V the follower's 3.5 uA would take wake-up to 2.5 to 3.6 us
       against 2 us.
     - The mirror keeps its W=5 L=4 units, and PBIAS is not pre-biased
       (B-2).
     - wakeup at ss_cold, code 0, 0 C, 1.62 V; trim_code and trim_reached
       with ten samples at every corner
     - met: wakeup 1.371 us there; codes 24 to 111 and -0.357% at worst
       on the extracted core
   * - B-R2
     - serious
     - Of the 496 core-minutes, the benches that the plan's B-6 left alone
       already add up to about 255, over the 240 aimed at. ngspice's reset
       rebuilds the circuit from the stored deck, so alterparam and reset
       save little of its load.
     - Codes are stepped with alter on the TRIM sources in one session, in
       the command benches and the plain decks alike, and each record is cut
       to what its row reads (note "Transient step and solver", section 7).
       What is left over the aim stays pending with its figure.
     - the table of core-minutes for each bench and fault in the note
       "Transient step and solver"; whole_run_time
     - open, on the pending list (whole_run_time): 349.0 core-minutes, the
       largest benches trim 62.8, enoff 55.8 and array 41.5 (B-6)
   * - B-R3
     - serious
     - A code is 0.45% of R at ff_hot and 0.80% at ss_cold, so a window
       centred on the mean or midpoint of the four nominal codes leaves the
       schematic's ff_hot edge 2.6% to 3.3% away, and ten schematic samples
       there fail with a probability of 0.4 to 5%.
     - The window is centred by ratio with 99 fixed units, and RAMP's
       wiring is kept local (B-3).
     - trim_code and trim_reached with ten samples at every corner, on the
       extracted core in CI and on the schematic in one recorded run
     - met on both netlists: codes 24 to 111 on the extracted core and 22
       to 109 on the schematic, every sample within 0.36% (B-3)
   * - B-R4
     - minor
     - The W=4 L=0.5 pfet_01v8_lvt pair alone is about 14 mV σ by the
       review's arithmetic, so no second stage brings the offset to 10 mV
       σ, and a larger pair brings back the RAMP charge that moves with
       temperature.
     - The offset target is 15 mV σ, which puts 45% and 55% of duty at
       3.5 σ. The pair keeps W=4 L=0.5 and the second stage is enlarged
       (B-1). The note's sensitivity run puts the pair alone at 9.4 mV σ.
     - trim_duty; the comparator bench with 20 samples at tt
     - met: trim_duty 48.80% to 52.14% over the thirty samples; 14.74 /
       14.75 mV σ in the note's 20-sample run, which was not rerun in the
       CI run
   * - B-R5
     - minor
     - At tt, 85 C the frequency is lowest at 1.62 V (−1.78%), and the
       inverter-threshold extension is the one term that raises frequency
       there. A flat threshold would take that point to about −1.96%, and
       the chopped comparator's second edge adds a delay that grows with
       VDD.
     - The extension keeps its inverter's threshold and charges from
       ground through three bias units, a count chosen from drift runs at
       85 C with two and three units (note "Reset after a chopped trip",
       section 4).
     - drift at 1.62 and 1.98 V at every corner; the osc bench's dead time
       at both supplies
     - open, on the pending list (drift_margin_tt_85c_1v62): drift met,
       margin not kept, -1.893% at tt, 85 C, 1.62 V and -1.915%
       at worst (ff_hot, 85 C, 1.98 V); dead time 6.16 to 16.31 ns at
       1.62 V and 6.13 to 16.57 ns at 1.98 V (B-4)
