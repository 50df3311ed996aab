Clock logic bench
=================

1. Bench
--------

The clock_logic bench (``benches/clock_logic.sp``) simulates bt_clock_logic
alone, from its netlist in the project's build, with enable falling at five
phases of CLK_OUT. It holds the row clock_logic_last_pulse, on which the
planted fault enable_bypasses_latch is judged. The enoff bench keeps the
rows last_pulse and pulses_after_disable on the whole circuit, and no fault
reruns it.

The inputs are driven as follows.

.. list-table::
   :header-rows: 1

   * - Pin
     - Drive
   * - CMP
     - Pulse source through 1 kΩ, one pulse every 125 ns (a 250 ns CLK_OUT
       period), 1.07 ns wide at half supply, 0.28 ns rise and 0.13 ns fall
       from 10 to 90%. It goes on pulsing while enable is low.
   * - EN
     - PWL source through 1 kΩ, 1 ns edges, five wakes 625 ns apart.
   * - PBIAS, PCAS
     - A copy of bt_mirror held running, through 1 kΩ each. Its input draws
       its current through a res_high_po resistor from a rail 1.3 V below
       VDD, as in the comparator bench, so the current follows the corners.

The outputs are loaded as in the whole circuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Load
   * - CLK_OUT
     - sky130_fd_sc_hd__buf_4 on its own supply and 20 fF, as in every
       bench of the whole circuit.
   * - RST
     - Gate of the ramp's reset switch (nfet_01v8, W=4, nf=2, L=0.15) with
       RAMP at ground, and 8.0 fF of extracted wire.
   * - RUN
     - Gates of the V-to-I sense device, the two mirror power-down devices
       and the comparator clamp, 5.9 fF of wire and 4.2 fF to RUN_B.
   * - RUN_B
     - Gates of the V-to-I kick, sense and amplifier clamps, the mirror
       power-down device and the comparator park, and 20.1 fF of wire.

The wire figures are the capacitances that Magic extracts on those nets of
bt_core, with the couplings to nets other than RUN and RUN_B taken to
ground.

2. Timing and figure
--------------------

Each wake starts half a CMP cycle before a trip. The first trip starts the
first CLK_OUT pulse and the third trip the second, and enable falls 0.1,
0.3, 0.5, 0.7 or 0.9 of the period after that second rise. The fall at 0.9
comes 25 ns before the trip that would start a third pulse. The record ends
625 ns after the last wake starts, at 3.23 µs, in one transient with KLU, a
1 ns step ceiling and a 1 fC charge tolerance, as in the other transient
decks.

The post script (``benches/clock_logic_post.py``) takes the usual high time
as the median of the whole CLK_OUT high pulses, which must number ten, and
checks that every fall lies within 0.05 of its planned phase. The figure
last_pulse_pct is the shortest pulse in flight at a fall (the last one that
started before it) in percent of the usual high time. The row asks for at
least 95% at every corner, at 0 and 85 °C and at 1.62 and 1.98 V.

3. Agreement with the whole circuit
-----------------------------------

The CMP pulse was read from the whole circuit with the extracted core at
code 74 by a scratch deck, run through ``signoff sim`` on 2026-12-25 between
12:21 and 12:23 UTC and not kept. It was 1.07 ns wide at tt, 0 °C, 1.62 V,
1.27 ns at ss_cold, 0 °C, 1.62 V and 0.92 ns at ff_hot, 85 °C, 1.98 V. The
bench uses the tt shape at every corner. The run folders of section 4 at
ss_cold, 0 °C, 1.62 V and ff_hot, 85 °C, 1.98 V, rerun by hand at 12:35 UTC
with that corner's own CMP shape, gave last_pulse_pct 100.000% at both, the same as
with the tt shape.

At tt, 0 °C, 1.62 V, the bench and the whole circuit compare as follows.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Whole circuit
     - Clock logic bench
   * - CMP width at half supply
     - 1.071 ns
     - 1.070 ns
   * - CMP rise, fall (10 to 90%)
     - 0.276 ns, 0.131 ns
     - 0.276 ns, 0.127 ns
   * - RST high time
     - 4.65 ns
     - 4.81 ns
   * - CLK_OUT rise, fall (10 to 90%)
     - 0.257 ns, 0.139 ns
     - 0.257 ns, 0.139 ns
   * - CMP to CLK_OUT rise, fall
     - 0.629 ns, 0.652 ns
     - 0.617 ns, 0.641 ns

4. Results
----------

The product was run with ``signoff sim signoff/bugle_tick.toml clock_logic
--corner tt --at temp=0,85 --at vdd=1.62,1.98 -j 2`` on 2026-12-25 at
12:25:59 UTC, and with ``--corner ss_cold,ff_hot`` and the same points at
12:26:28 UTC. Every fall landed within 0.001 of its planned phase, and the
usual high time was 125.00 to 125.03 ns. The figures are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 °C, 1.62 V
     - 0 °C, 1.98 V
     - 85 °C, 1.62 V
     - 85 °C, 1.98 V
   * - tt
     - 100.000%
     - 100.000%
     - 99.999%
     - 99.999%
   * - ss_cold
     - 100.000%
     - 99.999%
     - 99.999%
     - 99.999%
   * - ff_hot
     - 100.000%
     - 100.000%
     - 99.999%
     - 99.999%

The enoff bench on the whole circuit, run with ``signoff sim
signoff/bugle_tick.toml enoff --corner tt --at temp=0 --at vdd=1.62 -j 1``
at 12:28:44 UTC, gave last_pulse 99.999% and no late pulse at that point.

5. Planted fault
----------------

enable_bypasses_latch feeds EN straight to the RUN buffer and the RUN_B
inverter. The patch was applied to a copy of the project, the netlists were
remade with ``make netlists``, and the bench was run there at all three
corners and four points (``--corner tt,ss_cold,ff_hot``, 12:27:19 UTC).
clock_logic_last_pulse was missed at every point, with 20.49% to 20.62%
against 95%: the pulse in flight at the fall at phase 0.1 ends about 1 ns
after enable falls. At tt, 0 °C, 1.62 V the bench gave 20.594%, and the
enoff bench in the same copy gave last_pulse 21.126% (12:28:44 UTC). The
whole sign-off run with its fault check was not run.

6. Cost
-------

The run folders of section 4 took 8.7 to 15.8 s for each run, with 7,700
to 8,330 time points, while the machine was shared. The fault's twelve runs
took 8.0 to 15.2 s each. The enoff bench, two transients on the extracted
core with 8,842 and 25,082 time points, took 377 s at tt, 0 °C, 1.62 V and
367 s under the fault.

.. list-table::
   :header-rows: 1

   * - Fault check at twelve points
     - Transients
     - Time points for each point
     - Core-minutes
   * - enoff on the whole circuit (before)
     - 24
     - about 34,000
     - about 74
   * - clock_logic (now)
     - 12
     - about 8,000
     - about 2.1

The new row adds twelve runs of the same cost, about 2.4 core-minutes, to
the rows of the whole run.
