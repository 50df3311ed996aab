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
     - 127 trim units and 95 fixed units of res_high_po, one nfet_01v8 switch
       a bit, the triode TC device (nfet_01v8_lvt 16/2)
     - drawn (in bt_core)
   * - bt_ramp
     - 23.3 um square cap_mim_m3_1 and its NMOS reset switch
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
       whole when EN falls.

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
     - -0.1656 to 0.327
     - 0.173
     - %
     - extracted core
     - met
   * - trim_code
     - 8 to 119
     - 16 to 113
     - 6
     -
     - extracted core
     - met
   * - trim_reached
     - -0.5 to 0.5
     - -0.3237 to 0.3659
     - 0.1341
     - %
     - extracted core
     - met
   * - trim_monotonic
     - ≥ 0.1
     - 0.45158 to 0.45801
     - 0.35158
     - LSB
     - extracted core
     - met
   * - saturation
     - ≥ 50
     - 57.8402 to 78.0424
     - 7.8402
     - mV
     - extracted core
     - met
   * - drift
     - -2 to 2
     - -1.7772 to 0.6729
     - 0.2228
     - %
     - extracted core
     - met
   * - wakeup
     - ≤ 2
     - 0.4184 to 1.3526
     - 0.6474
     - us
     - extracted core
     - met
   * - supply_current
     - ≤ 70
     - 60.726
     - 9.274
     - uA
     - extracted core
     - met
   * - powerdown_current
     - ≤ 100
     - 2.52537 to 68.1713
     - 31.8287
     - nA
     - extracted core
     - met
   * - loop_phase_margin
     - ≥ 55
     - 62.3424 to 69.5556
     - 7.34245
     - deg
     - extracted core
     - met
   * - clock_typical
     - -0.5 to 0.5
     - -0.1656
     - 0.3344
     - %
     - extracted core
     - met
   * - clock_duty
     - 45 to 55
     - 49.999 to 50.06
     - 4.94
     - %
     - extracted core
     - met
   * - startup
     - ≤ 2
     - 0.2079 to 0.5612
     - 1.4388
     - us
     - extracted core
     - met
   * - model_agreement
     - -1 to 1
     - -0.1547 to -0.0734
     - 0.8453
     - %
     - model against extracted core
     - met
   * - model_trim_search
     - -0.5 to 0.5
     - -0.0878 to 0.2126
     - 0.2874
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
     - 0.07136 to 0.08687
     - -0.03687
     - %
     - extracted core
     - stretch: missed
   * - drift_stretch
     - -1 to 1
     - -1.7772 to 0.6729
     - -0.7772
     - %
     - extracted core
     - stretch: missed
   * - startup_clock
     - ≤ 2
     - 0.2079 to 0.5612
     - 1.4388
     - us
     - extracted core
     - met
   * - last_pulse
     - ≥ 95
     - 99.996 to 100.19
     - 4.996
     - %
     - extracted core
     - met
   * - clock_logic_last_pulse
     - ≥ 95
     - 99.999 to 100
     - 4.999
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
   * - trim_monotonic_mismatch
     - ≥ 0.1
     - 0.432875 to 0.457084
     - 0.332875
     - LSB
     - extracted core
     - met
   * - tc_triode_margin
     - ≥ 0
     - 17.7786 to 140.941
     - 17.7786
     - mV
     - extracted core
     - met

Figures from the clean-clone CI run of 2026-12-25 started 15:50 UTC on commit db50561.

.. end of results table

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
     - -0.166
     - +0.327
     - -0.010
     - +0.327
     - trim bench, row trim_accuracy, the clean-clone CI run of 2026-12-25 started 15:50 UTC on commit db50561
   * - mismatch
     - after trim
     - -0.324 to +0.141
     - -0.255 to +0.366
     - -0.230 to +0.227
     - +0.366
     - trim bench, row trim_reached, the clean-clone CI run of 2026-12-25 started 15:50 UTC on commit db50561
   * - drift
     - after trim
     - -1.776 to +0.673
     - -1.777 to +0.529
     - -1.495 to +0.607
     - -1.777
     - drift bench, row drift, the clean-clone CI run of 2026-12-25 started 15:50 UTC on commit db50561
   * - comparator delay and reset
     - after trim, share of drift
     - -0.091 to +0.134
     - -0.149 to +0.176
     - -0.073 to +0.129
     - +0.176
     - drift bench, dead time at the trimmed code over the four points, the clean-clone CI run of 2026-12-25 started 15:50 UTC on commit db50561
   * - mismatch (1 sigma)
     - before trim
     - ±3.957
     - ±3.845
     - ±4.097
     - +4.097
     - trim bench, first transient at code 64 of each sample, the clean-clone CI run of 2026-12-25 started 15:50 UTC on commit db50561
   * - total after trim
     - trim step or mismatch, plus drift
     -
     -
     -
     - -2.101 to +1.039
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
nearer, which holds the error within half the largest step (0.75% at code
119). The count crosses from the oscillator's clock domain to the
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
units sit in 14 rows of 16 with a dummy at each row end. Each bit's units
are spread over the array and bits 6 to 1 are in common centroid. The
input pairs are drawn ABBA with dummies. The timing capacitor is 23.3 um
square so that, with the capacitance that Magic extracts on RAMP, the ramp
sees the capacitance that the trim window was centred on.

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
