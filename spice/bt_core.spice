* ---------------------------------------------------------------------------
* bt_core.spice  drawn core: V-to-I, trim array, ramp
* ---------------------------------------------------------------------------
* The V-to-I feedback inputs VFB and VTFB are ports, closed on VR and VTAP one
* level up, so that the loop bench can open both loops on the drawn core.
.subckt bt_core VDD VSS VREF IOUT ITAIL ITC ISU RAMP RST RUN RUN_B
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VR VFB VTAP VTFB
xvtoi  VDD VSS VREF VR VFB IOUT ITAIL ITC ISU vtc VTAP VTFB RUN RUN_B bt_vtoi
xarray VSS VR vtc TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bt_trim_array
xramp  VSS RAMP RST bt_ramp
.ends bt_core
