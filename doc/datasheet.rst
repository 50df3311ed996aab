..
   ---------------------------------------------------------------------------
   datasheet.rst  bugle-tick datasheet
   ---------------------------------------------------------------------------

===========================================
bugle-tick, trimmed 4.000 MHz RC oscillator
===========================================

1. Description
==============

bugle-tick is a relaxation oscillator on SKY130 that clocks the always-on
power and link-management domain of an optical transceiver. It wakes within
2 us each time the link leaves sleep and runs at 4.000 MHz within 0.5% after
a 7-bit trim at 27 °C and 1.8 V, at every process corner.

A V-to-I converter forces the 0.5 V reference VREF across a trimmed
res_high_po string in series with a triode NMOS. The NMOS has a negative
temperature coefficient that cancels most of the string's positive one, and
its gate is set from VREF, so its resistance does not follow VDD. A
low-voltage cascode PMOS mirror copies I = VREF/R onto a MIM capacitor, a
two-stage comparator with VREF as its threshold trips at 0.5 V, a latched
reset of a few nanoseconds empties the capacitor, and a DFF divides by two
for the output. The comparator is chopped on the DFF's output (PH): its
inputs are swapped at every trip, so that its offset lengthens one ramp of
an output period and shortens the other. The offset then cancels in the
period and shows in the duty cycle instead, by about 50·V_os/VREF points.
The output period is

.. math::

   T_\mathrm{out} = 2\left(\frac{R(\mathrm{code})\,C_\mathrm{eff}\,V_\mathrm{th}}{V_\mathrm{REF}} + t_\mathrm{dead}\right),
   \qquad V_\mathrm{th} = V_\mathrm{REF},

so it is set by R and C and not by the reference's value. Code 0 is the
slowest and code 127 the fastest, because a set bit closes a switch that
bypasses its segment of the string.

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 60 22

   * - Block
     - Contents
     - View
   * - bt_vtoi
     - five-transistor OTA with a pfet_01v8 pair, nfet_01v8_lvt follower,
       bias amplifier for the TC device's gate, start-up and power-down clamps
     - drawn (in bt_core)
   * - bt_trim_array
     - 127 trim units and 99 fixed units of res_high_po, one nfet_01v8 switch
       a bit, the triode TC device (nfet_01v8_lvt 16.8/2)
     - drawn (in bt_core)
   * - bt_ramp
     - 23.95 um square cap_mim_m3_1 and its NMOS reset switch
     - drawn (in bt_core)
   * - bt_mirror
     - pfet_01v8_lvt low-voltage cascode mirror and its cascode bias
     - schematic
   * - bt_comparator
     - two-stage continuous-time comparator, pfet_01v8_lvt input pair,
       nfet_01v8 chopper switches at the pair's gates, XOR of the output
       with PH
     - schematic
   * - bt_clock_logic
     - trip latch with a mirror-biased reset extension, kit DFF
       divide-by-two, enable latch
     - schematic
   * - bt_trim_search
     - production trim search in synthesisable SystemVerilog (section 6)
     - routed on sky130hd, outside the oscillator

2. Ports
========

The top cell ``bugle_tick`` has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 0.5 V reference from the bench, gate load only
   * - EN
     - input
     - high runs the oscillator. Low powers it down once CLK_OUT is low and
       holds RAMP at ground.
   * - TRIM6..TRIM0
     - input
     - static trim code, TRIM6 most significant, gate load only
   * - CLK_OUT
     - output
     - 4.000 MHz after trim, 50% duty, low while disabled. The last pulse is
       whole when EN falls, except when EN falls just before a rising edge
       of CLK_OUT, which can leave a runt pulse.

3. Operating conditions
=======================

Every figure of this sheet holds over the conditions below. The process
corners are those of the kit's models, with the resistor and capacitor
corners moved with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Condition
     - Minimum
     - Maximum
     - Note
   * - Supply VDD
     - 1.62 V
     - 1.98 V
     - 1.8 V typical
   * - Temperature
     - 0 °C
     - 85 °C
     - trim at 27 °C
   * - VREF
     - 0.5 V
     - 0.5 V
     - through 1 kΩ in every bench
   * - CLK_OUT load
     - kit buf_4 and 20 fF
     -
     - as in every bench
   * - Corner tt
     - tt, 27 °C, 1.8 V
     -
     - typical resistors and capacitors
   * - Corner ss_cold
     - ss, 0 °C, 1.62 V
     -
     - high resistors and capacitors
   * - Corner ff_hot
     - ff, 85 °C, 1.98 V
     -
     - low resistors and capacitors

4. Electrical characteristics
=============================

The table below gives each row of the specification and of the project's
own rows, with the least and greatest figure over the corners, points and
mismatch samples that the row names, and the margin of the worst figure to
its limit. The Netlist column says whether the figure comes from the
extracted core (bt_core as Magic extracts it, the other blocks on their
schematics), from the schematic or from the model. The stretch rows are
goals and gate nothing.

.. results table: generated by tools/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 20 12 18 12 10 14 14

   * - Row
     - Limit
     - Worst figures
     - Margin
     - Unit
     - Netlist
     - Status
   * - trim_accuracy
     - -0.5 to 0.5
     - -0.154 to 0.3617
     - 0.1383
     - %
     - extracted core
     - met
   * - trim_code
     - 8 to 119
     - 24 to 111
     - 8
     -
     - extracted core
     - met
   * - trim_reached
     - -0.5 to 0.5
     - -0.357 to 0.3019
     - 0.143
     - %
     - extracted core
     - met
   * - trim_monotonic
     - ≥ 0.1
     - 0.461272 to 0.465535
     - 0.361272
     - LSB
     - extracted core
     - met
   * - saturation
     - ≥ 50
     - 57.6907 to 77.3769
     - 7.6907
     - mV
     - extracted core
     - met
   * - drift
     - -2 to 2
     - -1.915 to 0.7472
     - 0.085
     - %
     - extracted core
     - met
   * - wakeup
     - ≤ 2
     - 0.4272 to 1.3705
     - 0.6295
     - us
     - extracted core
     - met
   * - supply_current
     - ≤ 70
     - 61.3911
     - 8.6089
     - uA
     - extracted core
     - met
   * - powerdown_current
     - ≤ 100
     - 2.58628 to 68.0631
     - 31.9369
     - nA
     - extracted core
     - met
   * - loop_phase_margin
     - ≥ 55
     - 62.3109 to 69.42
     - 7.31095
     - deg
     - extracted core
     - met
   * - clock_typical
     - -0.5 to 0.5
     - -0.154
     - 0.346
     - %
     - extracted core
     - met
   * - clock_duty
     - 45 to 55
     - 50.064 to 50.805
     - 4.195
     - %
     - extracted core
     - met
   * - startup
     - ≤ 2
     - 0.2747 to 0.5849
     - 1.4151
     - us
     - extracted core
     - met
   * - model_agreement
     - -1 to 1
     - -0.0797 to -0.0688
     - 0.9203
     - %
     - model against extracted core
     - met
   * - model_trim_search
     - -0.5 to 0.5
     - -0.2676 to 0.0998
     - 0.2324
     - %
     - model
     - met
   * - logic_bench
     - ≤ 0
     - 0
     - 0
     -
     - logic around the model
     - met
   * - logic_reset
     - ≤ 0
     - 0
     - 0
     -
     - logic
     - met
   * - flow_violations
     - ≤ 0
     - 0
     - 0
     -
     - routed logic
     - met
   * - flow_slack
     - ≥ 0
     - 0.098
     - 0.098
     - ns
     - routed logic
     - met
   * - jitter
     - ≤ 0.05
     - 0.06982 to 0.08388
     - -0.03388
     - %
     - extracted core
     - stretch: missed
   * - drift_stretch
     - -1 to 1
     - -1.915 to 0.7472
     - -0.915
     - %
     - extracted core
     - stretch: missed
   * - startup_clock
     - ≤ 2
     - 0.2747 to 0.5849
     - 1.4151
     - us
     - extracted core
     - met
   * - last_pulse
     - ≥ 95
     - 99.867 to 100.083
     - 4.867
     - %
     - extracted core
     - met
   * - clock_logic_last_pulse
     - ≥ 95
     - 100
     - 5
     - %
     - extracted core
     - met
   * - pulses_after_disable
     - ≤ 0
     - 0
     - 0
     -
     - extracted core
     - met
   * - trim_duty
     - 45 to 55
     - 48.801 to 52.141
     - 2.859
     - %
     - extracted core
     - met
   * - reset_release
     - ≤ 5
     - 0.7704 to 2.0176
     - 2.9824
     - mV
     - extracted core
     - met
   * - reset_one_edge
     - ≤ 0
     - 0
     - 0
     -
     - extracted core
     - met
   * - trim_monotonic_mismatch
     - ≥ 0.1
     - 0.420076 to 0.468467
     - 0.320076
     - LSB
     - extracted core
     - met
   * - tc_triode_margin
     - ≥ 0
     - 24.7256 to 146.043
     - 24.7256
     - mV
     - extracted core
     - met

Figures from the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d.

.. end of results table

Rows startup and startup_clock ramp VDD from 0 V in 10 us with EN tied high
and are timed from the end of the ramp. With EN tied high and a supply ramp
of 1 us or faster, the clock at ss_cold settles later than the 2 us of row
startup_clock. Row last_pulse steps EN low at 0.1, 0.3, 0.5, 0.7 and 0.9 of
a period after a rise of CLK_OUT, so it does not judge the runt pulse of
section 2.

The cycle jitter row is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices make no noise in a transient. The
noise bench integrates the current noise of the V-to-I converter and
mirror over one ramp's charging time and the comparator's input noise up to
50 MHz, and turns both into a period error through the ramp's current and
slope.

5. Error budget
===============

The frequency error after trim is split in the table below among the
trim step, drift, the comparator delay and mismatch. The trim step and
mismatch rows are frequency errors after trim, at 27 °C and 1.8 V. The
three rows taken before trim give the spread of the untrimmed frequency
from the first transient of each trim at code 64, which the trim removes,
and split it into the current into RAMP at code 64 from the same trim's
DC sweep (the V-to-I converter and the mirror) and the frequency per unit
of that current (the comparator, the capacitor and the reset). The comparator delay row is the share of the drift that the dead
time's change over supply and temperature gives at the trimmed code, from
the drift bench's transient at each point. The total adds
the worst trim residual of each sign to the drift of that sign. The
budget is made by ``python/bugle_tick/budget.py`` from the same run as
section 4.

.. error budget: generated by python -m bugle_tick.budget

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 10 10 10 28

   * - Term
     - Taken
     - tt
     - ss_cold
     - ff_hot
     - Worst
     - Source
   * - trim step
     - after trim
     - -0.154
     - +0.362
     - +0.073
     - +0.362
     - trim bench, row trim_accuracy, the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
   * - mismatch
     - after trim
     - -0.205 to +0.302
     - -0.357 to +0.154
     - -0.253 to +0.102
     - -0.357
     - trim bench, row trim_reached, the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
   * - drift
     - after trim
     - -1.914 to +0.686
     - -1.828 to +0.549
     - -1.915 to +0.747
     - -1.915
     - drift bench, row drift, the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
   * - comparator delay and reset
     - after trim, share of drift
     - -0.315 to +0.304
     - -0.285 to +0.411
     - -0.217 to +0.281
     - +0.411
     - drift bench, dead time at the trimmed code over the four points, the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
   * - mismatch (1 sigma)
     - before trim
     - ±0.928
     - ±1.030
     - ±0.837
     - +1.030
     - trim bench, first transient at code 64 of each sample, the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
   * - ramp current (1 sigma)
     - before trim
     - ±0.955
     - ±1.064
     - ±0.854
     - +1.064
     - trim bench, DC sweep of each sample at code 64, the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
   * - frequency per current (1 sigma)
     - before trim
     - ±0.108
     - ±0.112
     - ±0.108
     - +0.112
     - trim bench, first transient over the DC sweep's current at code 64, the clean-clone CI run of 2026-12-25 started 21:02 UTC on commit 2686b4d
   * - total after trim
     - trim step or mismatch, plus drift
     -
     -
     -
     - -2.272 to +1.109
     - sum of the worst of each sign

.. end of error budget

The total reaches past the drift row's 2% because it adds the trim residual
at 27 °C and 1.8 V to the drift. The specification judges the two apart, in
rows trim_accuracy and drift. The chopped comparator's offset cancels in
the period and moves the duty cycle instead (row trim_duty), so the spread
before trim is mostly that of the current into RAMP, and the trim takes it
out within the window of codes 8 to 119.

6. Trim procedure
=================

Production trim uses the search logic ``bt_trim_search`` beside the
oscillator, with a 1 MHz reference clock from the tester. Its ports are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - 1 MHz reference clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rise starts a search. It is ignored while a search runs.
   * - osc_clk
     - input
     - CLK_OUT of the oscillator
   * - trim[6:0]
     - output
     - the code under test, and the result once done is high
   * - done
     - output
     - high when the search has ended, until the next start or reset
   * - fail
     - output
     - high when code 0 is already too fast or code 127 still too slow

The search counts both edges of CLK_OUT over 256 cycles of clk_ref, which is
2048 at 4.000 MHz, so one count is 0.05% of frequency. It sets the seven
bits from TRIM6 down and keeps a bit while the count stays at or below
2048. It then counts the final code and its upper neighbour and keeps the
nearer, which holds the error within half the step between them plus one
count. The count crosses from the oscillator's clock domain to the
reference's through a synchroniser with a handshake. A fail leaves the
trim code at the range end that was reached. The code found is then
written to the TRIM pins. The logic waits 4 us after each code change
before it counts, so a search of nine counts takes 2,376 reference cycles,
about 2.4 ms.

The figures of the search logic below are from the clean-clone CI run of
2026-12-25 started 15:50 UTC on commit db50561. It was routed by the
kit's stock OpenROAD flow on sky130hd and timed at the slow and fast
corners with a 5% derate, with clk_ref at 1 MHz and osc_clk constrained at
20 MHz.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - cells after synthesis
     - 442
     - flow bench
   * - design area, utilisation
     - 5,211 um², 43%
     - flow bench
   * - routing and antenna violations
     - 0
     - flow bench
   * - worst setup slack, slow and fast
     - 45.75 ns, 48.56 ns
     - flow bench
   * - worst hold slack, slow and fast
     - 0.776 ns, 0.098 ns
     - flow bench
   * - search length, every corner's model
     - 2,376 reference cycles
     - model bench

The search was run around the real-number model of the oscillator, whose
parameters are fitted at each corner from block simulations (section 7),
in its own self-checking testbench and in the model bench. The results
are rows model_trim_search, logic_bench and logic_reset of section 4.

7. Model
========

The model ``model/bt_osc_model.sv`` is real-number SystemVerilog of the
period equation of section 1, with R(code) = R_0 − Σ b_k·W_k. At each
corner R_0 and the seven weights W_k come from the V-to-I converter's
current at code 0 and at each single bit, and C_eff and t_dead from the
period of the mirror, capacitor, comparator and clock logic driven by a
bench current. C_eff then holds the mirror's ratio and the capacitance
that Magic extracts on RAMP. The model agrees with the whole oscillator on
transistors at codes 0, 64 and 127 (row model_agreement).

8. Layout
=========

The core bt_core (bt_vtoi, bt_trim_array and bt_ramp) is drawn by a Magic
script with the kit's device generators and signed off in its own
configuration, which requires zero DRC errors, an LVS match and a
monotonic current over all 128 codes on the extracted netlist. The trim
units sit in 15 rows of 16 with a dummy at each row end. Each bit's units
are spread over the array and bits 6 to 1 are in common centroid. The
input pairs are drawn ABBA with dummies. The timing capacitor is 23.95 um
square. Its top plate is contacted on a narrow strip and strapped once to
the reset switch above it, so that RAMP's wiring adds 8.8 fF and the
schematic holds 99.2% of the drawn core's RAMP capacitance.

.. figure:: bt_core_layout.png
   :width: 60%

   bt_core as drawn (``make layout-png``).

9. Curves
=========

The curves below are drawn by ``make datasheet`` from the same run as
section 4.

.. figure:: figures/frequency_temperature.png
   :width: 70%

   CLK_OUT against temperature after a trim at 27 °C and 1.8 V, at each
   corner and at both supply ends, on the extracted core.

.. figure:: figures/frequency_code.png
   :width: 70%

   CLK_OUT against trim code at each corner. The lines are the model and
   the points the whole oscillator on the extracted core.

.. figure:: figures/wakeup.png
   :width: 70%

   Wake-up at ss_cold, 0 °C, 1.62 V, code 0, the slowest case, on the
   extracted core.

10. Limitations
===============

The kit's res_high_po model gives the resistor head no temperature
coefficient. The TC device's cancellation rests on that statement of the
model. The mirror, comparator and clock logic have no layout yet, so their
wiring capacitance is an estimate in the schematic. The jitter figure is an
estimate from ``.noise`` (section 4). Every item that is not met yet is
listed in the project's pending list with its figure.
