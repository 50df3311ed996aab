* ---------------------------------------------------------------------------
* bt_core.spice  drawn core: V-to-I, trim array, ramp
* ---------------------------------------------------------------------------
.subckt bt_core VDD VSS VREF IOUT ITAIL ITC ISU RAMP RST RUN RUN_B
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xvtoi  VDD VSS VREF vr vr IOUT ITAIL ITC ISU vtc vtap vtap RUN RUN_B bt_vtoi
xarray VSS vr vtc TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bt_trim_array
xramp  VSS RAMP RST bt_ramp
.ends bt_core
