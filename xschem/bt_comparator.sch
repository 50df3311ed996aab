v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bt_comparator.sch  two-stage continuous-time comparator} -600 -300 0 0 0.5 0.5 {}
T {Imported from its SPICE draft by tools/spice_to_xschem.py} -600 -250 0 0 0.3 0.3 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 60 0 0 {name=p3 lab=INP}
C {iopin.sym} -500 90 0 0 {name=p4 lab=INM}
C {iopin.sym} -500 120 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -500 180 0 0 {name=p7 lab=RUN}
C {iopin.sym} -500 210 0 0 {name=p8 lab=RUN_B}
C {iopin.sym} -500 240 0 0 {name=p9 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mtail1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {tail current, nine bias units (2.25 I), no cascode:
the tail current follows the trim code anyway, and a
cascode left under 50 mV at ss, 0 C, 1.62 V; one bias unit, I/4} -60 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mtail2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {one bias unit, I/4} 1140 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mtail3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {one bias unit, I/4} -60 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mtail4 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=PBIAS}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VDD}
T {one bias unit, I/4} 1140 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Mtail5 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {one bias unit, I/4} -60 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=Mtail6 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=PBIAS}
C {lab_pin.sym} 1220 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=VDD}
T {one bias unit, I/4} 1140 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Mtail7 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=PBIAS}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VDD}
T {one bias unit, I/4} -60 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mtail8 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=PBIAS}
C {lab_pin.sym} 1220 870 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l60 lab=VDD}
T {one bias unit, I/4} 1140 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Mtail9 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l65 lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=PBIAS}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=VDD}
T {one bias unit, I/4} -60 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=Minp W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l73 lab=da}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=INP}
C {lab_pin.sym} 1220 1170 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1220 1200 0 1 {name=l76 lab=tail}
T {input pair
lvt for tail headroom at ss, 0 C, 1.62 V; gate kept at 2 um^2
because a larger gate on RAMP changes its charge with temperature} 1140 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=Minm W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l77 lab=db}
C {lab_pin.sym} 1780 1200 0 0 {name=l78 lab=INM}
C {lab_pin.sym} 1820 1170 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1820 1200 0 1 {name=l80 lab=tail}
T {matches the RAMP side} 1740 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=Mloada W=2 L=0.5 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l81 lab=da}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=da}
C {lab_pin.sym} 20 1530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l84 lab=VSS}
T {diode loads
lvt keeps the pair saturated at ff, 85 C;
1 um fingers, the unit of every NMOS copy} -60 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=Mloadb W=2 L=0.5 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l85 lab=db}
C {lab_pin.sym} 580 1500 0 0 {name=l86 lab=db}
C {lab_pin.sym} 620 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l88 lab=VSS}
T {matches side A} 540 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=Mcopya W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l89 lab=pgate}
C {lab_pin.sym} 1180 1500 0 0 {name=l90 lab=da}
C {lab_pin.sym} 1220 1530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l92 lab=VSS}
T {second stage
one finger: half of side A into the PMOS mirror,
the branch that stays on below the threshold} 1140 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=Mmirror W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l93 lab=pgate}
C {lab_pin.sym} 1780 1500 0 0 {name=l94 lab=pgate}
C {lab_pin.sym} 1820 1470 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1820 1500 0 1 {name=l96 lab=VDD}
T {PMOS mirror, 1 um fingers at L=1} 1740 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=Msource W=2 L=1 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l97 lab=outn}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 20 1770 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l100 lab=VDD}
T {two fingers: side A current onto OUTN} -60 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=Mcopyb W=2 L=0.5 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 580 1800 0 0 {name=l102 lab=db}
C {lab_pin.sym} 620 1830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1800 0 1 {name=l104 lab=VSS}
T {two fingers: side B current off OUTN} 540 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=Mdetect W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l105 lab=det}
C {lab_pin.sym} 1180 1800 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 1220 1770 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1220 1800 0 1 {name=l108 lab=VDD}
T {threshold replica
OUTN is sensed against a source-gate voltage like the
mirror's, so the copies see the same drain voltages at the
trip point at any VDD; small for a light load on OUTN} 1140 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1800 0 0 {name=Mdetload W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l109 lab=det}
C {lab_pin.sym} 1780 1800 0 0 {name=l110 lab=da}
C {lab_pin.sym} 1820 1830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 1800 0 1 {name=l112 lab=VSS}
T {one finger of side A, the replica's current} 1740 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2100 0 0 {name=Mbufp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l113 lab=detb}
C {lab_pin.sym} -20 2100 0 0 {name=l114 lab=det}
C {lab_pin.sym} 20 2070 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 20 2100 0 1 {name=l116 lab=VDD}
T {restoring inverter, light load on DET;
hvt PMOS for low leakage while disabled} -60 2160 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=Mbufn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l117 lab=detb}
C {lab_pin.sym} 580 2100 0 0 {name=l118 lab=det}
C {lab_pin.sym} 620 2130 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 620 2100 0 1 {name=l120 lab=VSS}
T {light load on DET} 540 2160 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2100 0 0 {name=Minvp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l121 lab=OUT}
C {lab_pin.sym} 1180 2100 0 0 {name=l122 lab=detb}
C {lab_pin.sym} 1220 2070 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1220 2100 0 1 {name=l124 lab=VDD}
T {output inverter
drives an inv_1 and an or3_4 input;
hvt PMOS, as in the kit cells, for low leakage} 1140 2160 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=Minvn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l125 lab=OUT}
C {lab_pin.sym} 1780 2100 0 0 {name=l126 lab=detb}
C {lab_pin.sym} 1820 2130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1820 2100 0 1 {name=l128 lab=VSS}
T {minimum size} 1740 2160 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mclamp W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l129 lab=outn}
C {lab_pin.sym} -20 2400 0 0 {name=l130 lab=RUN}
C {lab_pin.sym} 20 2370 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=l132 lab=VDD}
T {power-down clamps
OUTN is held high and DET low while disabled,
so OUT is a defined low with every bias unit off.
minimum size, static hold only} -60 2460 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=Mpark W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l133 lab=det}
C {lab_pin.sym} 580 2400 0 0 {name=l134 lab=RUN_B}
C {lab_pin.sym} 620 2430 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 620 2400 0 1 {name=l136 lab=VSS}
T {minimum size, static hold only} 540 2460 0 0 0.2 0.2 {layer=4}
