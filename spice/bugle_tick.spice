* ---------------------------------------------------------------------------
* bugle_tick.spice  trimmed 4 MHz RC oscillator, top level
* ---------------------------------------------------------------------------
.subckt bugle_tick VDD VSS VREF EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK_OUT
xcore   VDD VSS VREF pbias itail itc isu ramp rst run run_b
+       TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vr vr vtap vtap bt_core
xmirror VDD VSS pbias pcas ramp itail itc isu run run_b bt_mirror
xcmp    VDD VSS ramp VREF pbias run run_b CLK_OUT cmp bt_comparator
xlogic  VDD VSS EN cmp pbias pcas rst run run_b CLK_OUT bt_clock_logic
.ends bugle_tick
