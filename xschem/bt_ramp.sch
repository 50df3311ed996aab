v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 1 {name=p1 lab=VSS}
C {iopin.sym} 600 -90 0 0 {name=p2 lab=RAMP}
C {ipin.sym} 40 0 0 0 {name=p3 lab=RST}
T {bt_ramp  timing capacitor and reset switch} 40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=Cc1 model=cap_mim_m3_1 W=23.95 L=23.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Msw W=4 L=0.15 nf=2 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 0 180 0 {}
N 220 -30 220 -90 {}
N 220 -90 440 -90 {}
N 440 -90 440 -30 {}
N 440 -90 600 -90 {}
N 40 100 440 100 {}
N 440 100 440 30 {}
N 220 30 220 100 {}
N 220 0 330 0 {}
N 330 0 330 100 {}
T {reset switch, R_on about 150 Ohm,
empties 1.17 pF in 2 ns} 50 -70 0 0 0.2 0.2 {layer=4}
T {timing capacitor, top plate on RAMP
1.163 pF from the kit's area and
perimeter terms, 1.17 pF with the
9 fF of drawn RAMP wiring, where
the trim window was centred} 500 50 0 0 0.2 0.2 {layer=4}
T {ad and as as drawn: two fingers,
each with its own drain} 50 50 0 0 0.2 0.2 {layer=4}
