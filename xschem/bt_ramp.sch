v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bt_ramp.sch  timing capacitor and reset switch} -600 -300 0 0 0.5 0.5 {}
T {Imported from its SPICE draft by tools/spice_to_xschem.py} -600 -250 0 0 0.3 0.3 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VSS}
C {iopin.sym} -500 30 0 0 {name=p2 lab=RAMP}
C {ipin.sym} -500 60 0 0 {name=p3 lab=RST}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc1 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RAMP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
T {1.10 pF drawn; with the 70 fF that Magic extracts on RAMP
the ramp sees the 1.17 pF (R*C of 120 ns at R_tt) that the trim window was centred on; top plate on RAMP} -60 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msw W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l3 lab=RAMP}
C {lab_pin.sym} 580 0 0 0 {name=l4 lab=RST}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l6 lab=VSS}
T {R_on about 150 Ohm, empties 1.17 pF in 2 ns} 540 60 0 0 0.2 0.2 {layer=4}
