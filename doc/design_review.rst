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
the crossings of 0 and 85 C with 1.62 and 1.98 V. Each status gives the
figure of the whole sign-off run of 2026-12-24 at 06:32 UTC (``signoff run
signoff/bugle_tick.toml``, on the schematic), read from its report and its
run folders, unless it names another run.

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
     - array at tt: R(8) = 1.39 R(74), R(119) = 0.79 R(74); ff_hot trims to
       code 10, tt to 66, but ss_cold ends at code 127 at -7.8%: missed, on the
       pending list (the TC device saturates at ss; design note "TC device
       saturating at ss_cold")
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
     - not built yet: the trim search logic and its model come in a later
       step; both rows are on the pending list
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
       and ff at 0 and 85 C and budgeted at 1.3%.
     - drift at every corner and the four points, and loop (phase margin of
       the bias amplifier)
     - partly: simulation showed 0.65 V near the device's zero-coefficient
       point, so V_TC is 1.2 VREF, about 0.59 V (design note "TC device
       bias"); drift at tt -1.77% (met), ff_hot -3.07%, ss_cold out of reach;
       loop phase margin 74.5 deg or more; on the pending list
   * - DR-4
     - serious
     - The res_high_po head has no temperature coefficient in the kit. The
       planned 1.41 µm by 0.96 µm unit is 44% head, so the string has about
       287 ppm/K instead of 514, and the TC device over-compensates by about
       1.2% at 85 C.
     - Units are 2.85 µm wide and about 4 µm long (head about 20%). The TC
       device is sized from a simulation of the real units.
     - array at 0 and 85 C (coefficient of the string)
     - done: units 2.85 um by 3.86 um; the TC device was sized from the
       whole loop at tt (5.5 um by 2 um); the array row runs at each
       corner's own temperature only
   * - DR-5
     - serious
     - pfet_01v8 has a threshold of 1.05 to 1.1 V in magnitude at ss, 0 C. A
       mirror diode of that device needs about 1.2 V, which pulls the follower
       drain to about 0.42 V, below V_R (0.5 V), and leaves the tails about 0.05 V.
       The loop rails at 0 C and 1.62 V.
     - The mirror and every PMOS biased from its gate are pfet_01v8_lvt. The
       pairs stay short pfet_01v8 with the n-well at their common source, to
       keep the OTA's output-side device saturated at ff, 85 C. The tails run
       in moderate inversion.
     - headroom (saturation), V_DS − V_DSAT ≥ 50 mV for pairs, tails and
       mirror at every corner and the four points
     - mirror lvt as planned; the comparator's pair became pfet_01v8_lvt
       too (pfet_01v8 left its tail cascode 226 mV short at ss_cold, design
       note "Comparator load on RAMP"); saturation 51.6 mV or more at tt and
       ss_cold, missed at ff_hot (-6.6 mV, mirror input cascode), on the
       pending list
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
     - done: LSB switch 128 um; array at tt steps 0.60 to 1.34 LSB; drift at
       ss_cold, 85 C, 1.62 V can't be judged while the ss_cold trim ends at
       code 127
   * - DR-7
     - serious
     - Kit-cell delays grow 25 to 40% from 1.95 to 1.62 V. With 3 to 4 ns of
       the 6 ns dead time in kit cells, frequency moves about 1% with supply.
     - The reset width comes from a delay biased by the mirror, which follows
       I as the comparator does. Kit cells in the loop stay under 1 ns, and
       dead time has its own supply line in the drift budget.
     - osc (dead time at 1.62 and 1.98 V), drift at ss_cold, 1.62 V
     - done: the reset extension runs on mirror bias; osc dead time at tt
       5.2 to 9.8 ns at 1.62 V and 6.1 to 11.4 ns at 1.98 V over codes and
       temperatures; drift at tt met, the corners missed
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
     - met: wakeup 1.35 us at worst (ss_cold, code 0, 0 C, 1.62 V), 0.96 us
       at code 127 there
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
     - not done: mirror units are still 20 um^2 (W=5, L=4), and the
       comparator's pair is 2 um^2 of pfet_01v8_lvt to keep its load off RAMP;
       mismatch at tt spread trim codes over 50 to 83 (nominal 66), and
       ff_hot samples reached codes 0 and 3; trim_code and trim_reached on the
       pending list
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
     - trims took 3 to 5 transients each; the whole sign-off run took 26
       minutes on 8 cores; both faults aim at short benches (array, enoff)

2. Second review
================

A second review of the plan found the three cases below (SR-1 to SR-3). The
first two held for the plan and are fixed in the clock logic, each with a row
of the project's own configuration; the third stands on the pending list
until the core is drawn.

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
       delay of DR-7 sets only its minimum width.
     - startup, timed to a settled CLK_OUT period and not only to a settled
       core current
     - fixed: startup_clock 0.54 us at worst (ss_cold, 0 C, 1.98 V), RAMP
       starting at 0.8 V
   * - SR-2
     - EN falling just after CLK_OUT rises cuts the high phase to a runt
       pulse.
     - EN passes through a latch that is transparent only while CLK_OUT is
       low, and the oscillator stays powered until the latch clears, so the
       last pulse is whole.
     - a bench that steps EN low at several phases of CLK_OUT and reports the
       shortest last pulse
     - fixed: last_pulse 100.0% or more, no pulse after EN falls, at every
       corner and point; the planted fault enable_bypasses_latch drops
       last_pulse to 2.3%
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
     - partly: bt_core is drawn and its own configuration passes drc, lvs and
       core_monotonic on the extracted core; the whole-circuit rows still run
       on the schematic (pending row extracted_core_rows), see R-7

3. Revision A
=============

The first whole run met the typical corner and missed the others. The plan
was revised as below (A-1 to A-5), and this step built each revision. Unless
a status names another run, its figures come from single benches run with
``signoff sim`` on the schematic, as named in the design notes, and the whole
run's figures are in the README.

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
       85 C (note "TC device and trim unit comparison").
     - tc_triode_margin (new row), trim_monotonic, trim_monotonic_mismatch
       (new row, ten samples), drift, tcblock bench
     - triode margin 17.8 mV at ss_cold, 0 C, 1.62 V (was -440 mV);
       array 0.45 LSB at every corner; ss_cold trims near code 104
   * - A-2
     - Ten samples at tt spread over codes 50 to 83, about +-10%; the
       comparator's pair gave about 11 mV sigma.
     - OTA and TC-bias pairs enlarged (W=160 and W=80 at L=0.35). The
       comparator was rebuilt with a threshold replica, but its whole
       offset is still 22.1 mV sigma. A larger mirror was tried and dropped
       (note "Mismatch budget"). The window is centred on the midpoint of
       ff_hot's and ss_cold's codes.
     - trim_code, trim_reached (ten samples at every corner)
     - schematic, whole run of 14:50 UTC: one of 30 samples (ff_hot
       sample 1) trims to code 1; extracted core, whole run of 17:37 UTC:
       met, codes 15 to 113, every sample within 0.40%; the comparator's
       offset still exceeds the 1% budget (comparator_targets on the
       pending list), chopping proposed, not built
   * - A-3
     - Frequency fell 0.77% from 1.62 to 1.98 V at tt, 85 C; the comparator's
       trip point moved 4.8 mV.
     - The comparator's second stage ends on a threshold replica, so its
       trip point moves 0.22 to 0.70 mV from 1.62 to 1.98 V. The reset
       extension was not changed.
     - drift at 1.62 and 1.98 V; comparator bench
     - comparator met; whole run of 14:50 UTC: drift -1.80% to +0.71% over
       every corner and point on the schematic (met), the worst at tt,
       85 C, 1.62 V
   * - A-4
     - The trim command raised an error on a sample whose first guess was
       40 codes off.
     - The search keeps a bracket, steps near a predicted crossing and
       bisects otherwise, in at most ten transients, and ends on the nearer
       code or a range end (note "Trim search far from its first guess").
     - tests in tests/test_trim.py; every trim of the whole run
     - done
   * - A-5
     - The mirror's input cascode was 6.6 mV short of the saturation row at
       ff, 85 C, 1.98 V.
     - The cascode bias diode is W=1.5 L=4, and the pairs' followers are
       wider so the amplifiers' output sides keep their margin at 85 C.
     - saturation
     - the whole run of 14:50 UTC missed the row by the comparator's tail
       cascode (43.4 mV at ss_cold, 0 C, 1.62 V, code 127); the cascodes
       were then removed (note "Comparator tail headroom"); whole run of
       17:37 UTC on the extracted core: met, 57.8 mV at worst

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
     - margin met; drift met on the schematic (-1.80% at worst); stretch
       missed
   * - R-2
     - A replica gate bias gives a positive coefficient or follows C.
     - No replica; the gate stays 1.2 VREF from the bias amplifier.
     - drift
     - done
   * - R-3
     - The mismatch budget named two terms; with every term it reaches
       about 1% sigma, and a re-centred window leaves ff_hot's worst sample
       near code 3.
     - Every term budgeted (note "Mismatch budget"), window centred on the
       midpoint of ff_hot's and ss_cold's codes.
     - trim_code, trim_reached
     - schematic run of 14:50 UTC: trim_code missed (ff_hot sample 1 at
       code 1), trim_reached met (0.32%); extracted run of 17:37 UTC: both
       met (codes 15 to 113, 0.40%); the comparator's offset alone is about
       4.4% sigma
   * - R-4
     - A large mirror slows PBIAS at wake-up.
     - The mirror units stay W=5 L=4; the mirror was not enlarged.
     - wakeup, powerdown_current
     - wakeup 1.58 us at worst with the larger mirror tried, within 2 us
   * - R-5
     - Supply terms exceed a 0.3% budget.
     - Budgeted at 0.5%; the comparator's trip point now moves under 1 mV.
     - drift at both supplies
     - from 1.62 to 1.98 V the frequency rises 0.4 to 0.8% at 0 C and
       0.3 to 0.5% at 85 C in the whole run, over the 0.5% budget at 0 C;
       the reset extension, the other supply term, was not reworked
   * - R-6
     - Renumbered devices in the extracted core cannot be probed by name.
     - The headroom bench prints every device's operating point, and its
       post script finds the core's pairs and TC device by their terminal
       nets (python/bugle_tick/netlist.py, with tests).
     - saturation, tc_triode_margin
     - done, checked on the extracted core at ss_cold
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
     - applied; the start-up and enoff cases that the extracted core first
       missed are met since the run of 23:13 UTC (section 5)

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
       RAMP capacitance").
     - trim_code, trim_reached, trim_accuracy
     - met: nominal codes 105, 71, 24; samples 15 to 113
   * - X-2
     - KLU with a 1 ns step let a divider flip-flop change state with no
       clock (duty 42.1% at tt, code 0).
     - Charge tolerance 1 fC in every transient deck (note "Transient step
       and solver").
     - clock_duty
     - met: 49.998 to 50.017%
   * - X-3
     - Start-up after a supply ramp took 3.34 us at ss_cold, 0 C, 1.62 V.
     - The TC amplifier's compensation MIM on og2 8 um square in place of
       12 um, so that the TC bias bootstraps before the start-up kick lets
       go (note "Start-up after a supply ramp on the extracted core"); the
       TC loop keeps 62.3 degrees of phase margin at worst in the whole
       run of 23:13 UTC.
     - startup, startup_clock, loop_phase_margin
     - met: 0.208 to 0.561 us over the twelve points (whole run of
       23:13 UTC)
   * - X-4
     - The enoff bench's planned falls missed their phase at ff_hot, 0 C,
       1.98 V, so last_pulse, pulses_after_disable and the fault
       enable_bypasses_latch had no value there.
     - Each judged wake plans its own fall from a CLK_OUT rise of its own,
       in the same transient (note "Enable falls off their planned
       phase").
     - last_pulse, pulses_after_disable, enable_bypasses_latch
     - met: falls at phases 0.102 to 0.903, last_pulse 99.997% or more and
       no late pulse at the twelve points (whole run of 23:13 UTC)

6. Model, trim search and datasheet
===================================

The step that added the model, the trim search with its flow, the error
budget and the datasheet found the cases below, and carries the items that
the corners step left open. Each status gives the figure of the clean-clone
CI run of 2026-12-25 started 07:56 UTC on commit 77e4607 (``bash .ci/run``
with an empty HOME), read from its report and run folders.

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
     - met: searches end on codes 71, 105 and 27, within 0.22%
   * - M-2
     - The model left its low half period with a ``break``, which Icarus 12
       refuses, and CI falls back to Debian's Icarus where none is found.
     - The high half runs only while enable is still high, with no
       ``break``. Both Icarus 12 and 13 compile the model and the search.
     - model bench, logic bench
     - met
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
     - met: −0.088% to +0.213% on the model, −0.166% to +0.327% on
       transistors (clean-clone CI run of 2026-12-25 started 15:50 UTC)
   * - M-5
     - ``make check-generated`` dry-ran the planted faults on a copy of
       xschem/ and layout/ alone, so the logic fault, which patches rtl/,
       could not apply.
     - The target copies every folder that the patches name.
     - make test
     - met: four of four patches dry-run
   * - M-6
     - The whole run takes more than the 30 minutes that CI aims at
       (pending row whole_run_time).
     - Three attempts are recorded in the design note "Transient step and
       solver", sections 6 and 7: KLU and a 1 ns step ceiling, the enable
       latch fault on a block bench, one ngspice session a run with codes
       stepped by alter, records cut to what their rows read.
     - the whole CI run; ``make core-minutes``
     - open, on the pending list: 332.7 core-minutes and 53 minutes of CI
       on eight cores in the clean-clone CI run of 2026-12-25 started 15:50
       UTC, against 240 core-minutes and 30 minutes
   * - M-7
     - The comparator's offset is 22.1 mV σ against the plan's 2 mV, and the
       untrimmed frequency spreads 3.8% to 4.1% σ over the mismatch samples
       (error budget of the datasheet, section 5).
     - Not mended in this step. Chopping by the divider's phase is the
       plan's revision B-1.
     - trim_code, trim_reached
     - open, on the pending list (comparator_targets). The thirty samples
       trim to codes 16 to 113 on the extracted core
   * - M-8
     - At ss with low resistors and capacitors, 0 C, 1.62 V, code 127, the
       TC device's triode margin is −6.66 mV on the schematic (note "Corner
       crossings").
     - Not mended in this step.
     - the crossings configuration, run outside CI
     - open, on the pending list (crossing_ss_rclow_headroom)
   * - M-9
     - The stretch rows miss: jitter 0.087% at ff_hot against 0.05% (an
       estimate from ``.noise``), drift −1.78% at tt, 85 C, 1.62 V against
       ±1%.
     - None taken in this step. Both gate nothing.
     - jitter, drift_stretch
     - open, on the pending list (jitter_stretch, drift_stretch)
