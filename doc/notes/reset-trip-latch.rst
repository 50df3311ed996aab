Reset after a chopped trip
==========================

The reset pulse RST comes from a trip latch in bt_clock_logic. CMP sets it
(sky130_fd_sc_hd__nand3b_4, which also drives the ramp switch), and the
extension clears it (nand2_1). While RST is high, HOLD charges from ground
through three bias units of I/4 with their cascodes, so the extension scales
with I as the ramp does. When HOLD crosses the threshold of its inverter,
about half of VDD, the latch clears and RST falls. HOLD is held at ground
between resets by the dump, which turns on through a delay cell and a NOR
gate after RST has fallen. RUN low holds RST high, and the park device holds
HOLD at ground. The first ramp after enable therefore starts one extension
after RUN rises, in phase 0.

1. Symptom
----------

With the comparator chopped on PH (CLK_OUT), the old reset (RST = CMP OR
NOT HOLD, HOLD charged to VDD between resets and emptied while CMP is
high) gave these figures at tt, 85 C in the osc deck of the run folder of
``signoff sim signoff/bugle_tick.toml osc --corner tt``, run by hand with
more traces saved:

.. list-table::
   :header-rows: 1

   * - Code, supply
     - CMP pulse
     - RST, unchopped
     - RST, chopped
     - Frequency change, 1.62 to 1.98 V, chopped (unchopped)
   * - 0, 1.62 V
     - 0.88 ns
     - 5.74 to 5.96 ns
     - 3.94 to 4.22 ns
     - +0.56% (+0.11%)
   * - 127, 1.62 V
     - 0.89 ns
     - 2.91 to 3.38 ns
     - 2.44 to 4.17 ns
     - +2.03% (+0.49%)

At 1.98 V the CMP pulse was 0.61 ns. A later run of the latch without the
delay cell (``signoff sim signoff/bugle_tick.toml osc --corner tt``) toggled
the divider twice in one reset at 0 C, 1.98 V, code 0, and the duty read
61.8%.

2. Cause
--------

CMP's pulse now ends when PH changes, a DFF delay after the trip, and not
when the comparator sees the emptied ramp. The dump then opened before the
cascode nodes of the extension units had fallen to their working voltage,
and their charge lifted HOLD by about 0.45 V as soon as the dump let go.
The extension shrank and followed the CMP pulse, whose width follows VDD.
The swap of the pair's inputs while RAMP is falling also makes the
comparator's output move part way and back, so CMP pulses a second time
inside the reset at some points (1.0 to 1.6 ns after the trip at tt, 85 C,
1.62 V, code 127), and each such pulse emptied HOLD again.

A first latch drove HOLD's dump from the latch's own clear node. That node
rose slowly as HOLD crossed the threshold, so the dump turned on before the
latch flipped. HOLD then relaxed up and down around the threshold with RST
held high, and the oscillator stopped after enable (osc deck of the run
folder at tt, 85 C, run by hand with that netlist). In the next latch,
HOLD's dump followed NOT RST. The dump empties HOLD in
about 20 ps, so the latch's clear input could return high while RST was
still half way down, and the latch set again for a runt that clocked the
divider.

3. Fix
------

The trip latch ignores CMP until RST has fallen, and HOLD starts each
extension from ground, so the extension no longer depends on the CMP pulse.
The dump turns on only when both RST and its copy through dlygate4sd1_1 are
low, so HOLD stays charged until RST is down. Two units of I/4 and the
smallest MIM (1 um square) replace four units and a 2 um square, because
HOLD now sinks the units' current between resets (I/2, about 3.7 uA at code
127, tt). The osc bench prints each reset's width, RAMP at its release and
the divider's edges per reset, and the rows reset_release and
reset_one_edge hold them.

The first latch had two units and the runs below were made with it. The
runs ``signoff sim signoff/bugle_tick.toml osc --corner C`` for the
three corners, on the tree of this change with the first cut of the chopped
comparator, gave every reset one divider edge at all twelve points. RAMP at
release was 2.94 mV at most (ff_hot, 0 C, 1.98 V). The reset lasted 5.1 to
9.1 ns at code 0 and 2.6 to 4.4 ns at code 127. The frequency change from
1.62 to 1.98 V is below.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C, code 0 / 127
     - 85 C, code 0 / 127
   * - tt
     - -0.15% / +0.16%
     - -0.37% / -0.06%
   * - ss_cold
     - +0.005% / +0.39%
     - -0.27% / +0.10%
   * - ff_hot
     - -0.29% / -0.14%
     - -0.41% / -0.14%

Every figure is within the 0.5% that the plan gives the supply terms. The
extension's threshold stays at the inverter's share of VDD, about one half,
because the extension that grows with VDD now offsets the kit cells' and
the comparator's delays, which shrink with it. The comparator note gives
the delays of both trip edges.

4. Three units
--------------

With two units the extension's growth with VDD outweighed the other delays
at 85 C, and 1.98 V became the worst drift point. After the core's change
to 99 fixed units (``signoff sim signoff/bugle_tick.toml drift --corner C
--at temp=85 --at vdd=V``) the figures were as below, and a third unit was
added. HOLD then sinks 3I/4 between resets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Two units, 85 C, 1.62 / 1.98 V
     - Three units, 85 C, 1.62 / 1.98 V
   * - tt
     - -1.773% / -1.917%
     - -1.805% / -1.843%
   * - ss_cold
     - -1.704% / -1.628%
     - not run
   * - ff_hot
     - not run / -1.953%
     - -1.652% / -1.879%

With three units, ``signoff sim signoff/bugle_tick.toml osc --corner
ff_hot`` gave resets of 2.12 to 2.34 ns at code 127 and 4.13 to 4.73 ns at
code 0, RAMP at release 2.02 mV at most and one divider edge for every
reset. The whole run's figures are in the design review.
