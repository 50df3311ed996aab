v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bt_mirror.sch  low-voltage cascode PMOS mirror} -600 -300 0 0 0.5 0.5 {}
T {Imported from its SPICE draft by tools/spice_to_xschem.py} -600 -250 0 0 0.3 0.3 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 60 0 0 {name=p3 lab=IIN}
C {opin.sym} -500 90 0 0 {name=p4 lab=PCAS}
C {opin.sym} -500 120 0 0 {name=p5 lab=IRAMP}
C {opin.sym} -500 150 0 0 {name=p6 lab=ITAIL}
C {opin.sym} -500 180 0 0 {name=p7 lab=ITC}
C {opin.sym} -500 210 0 0 {name=p8 lab=ISU}
C {ipin.sym} -500 240 0 0 {name=p9 lab=RUN}
C {ipin.sym} -500 270 0 0 {name=p10 lab=RUN_B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mmi1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ni1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IIN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {input unit, 20 um^2 each, 4 units set the ratio} -60 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mci1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=IIN}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=PCAS}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=ni1}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {LV cascode, V_SD of the unit about 0.3 V} 540 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mmi2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=ni2}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=IIN}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {input unit} 1140 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mci2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 lab=IIN}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=PCAS}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 lab=ni2}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {input cascode} 1740 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mmi3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=ni3}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=IIN}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {input unit} -60 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=Mci3 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l21 lab=IIN}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=PCAS}
C {lab_pin.sym} 620 270 0 1 {name=l23 lab=ni3}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VDD}
T {input cascode} 540 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mmi4 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l25 lab=ni4}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=IIN}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VDD}
T {input unit} 1140 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=Mci4 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l29 lab=IIN}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=PCAS}
C {lab_pin.sym} 1820 270 0 1 {name=l31 lab=ni4}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VDD}
T {input cascode} 1740 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=Mmr1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=nr1}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=IIN}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {ramp unit, common centroid with the input} -60 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=Mcr1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l37 lab=IRAMP}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=PCAS}
C {lab_pin.sym} 620 570 0 1 {name=l39 lab=nr1}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=VDD}
T {ramp cascode, ratio flat to 0.1% over RAMP 0 to 0.5 V} 540 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=Mmr2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l41 lab=nr2}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=IIN}
C {lab_pin.sym} 1220 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=VDD}
T {ramp unit} 1140 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=Mcr2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l45 lab=IRAMP}
C {lab_pin.sym} 1780 600 0 0 {name=l46 lab=PCAS}
C {lab_pin.sym} 1820 570 0 1 {name=l47 lab=nr2}
C {lab_pin.sym} 1820 600 0 1 {name=l48 lab=VDD}
T {ramp cascode} 1740 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=Mmr3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=nr3}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=IIN}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VDD}
T {ramp unit} -60 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=Mcr3 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l53 lab=IRAMP}
C {lab_pin.sym} 580 900 0 0 {name=l54 lab=PCAS}
C {lab_pin.sym} 620 870 0 1 {name=l55 lab=nr3}
C {lab_pin.sym} 620 900 0 1 {name=l56 lab=VDD}
T {ramp cascode} 540 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mmr4 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l57 lab=nr4}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=IIN}
C {lab_pin.sym} 1220 870 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l60 lab=VDD}
T {ramp unit} 1140 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=Mcr4 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l61 lab=IRAMP}
C {lab_pin.sym} 1780 900 0 0 {name=l62 lab=PCAS}
C {lab_pin.sym} 1820 870 0 1 {name=l63 lab=nr4}
C {lab_pin.sym} 1820 900 0 1 {name=l64 lab=VDD}
T {ramp cascode} 1740 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Mmt1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l65 lab=ITAIL}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=IIN}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=VDD}
T {OTA tail I/2, no cascode to leave headroom} -60 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=Mmt2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l69 lab=ITAIL}
C {lab_pin.sym} 580 1200 0 0 {name=l70 lab=IIN}
C {lab_pin.sym} 620 1170 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 620 1200 0 1 {name=l72 lab=VDD}
T {OTA tail unit} 540 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=Mmtc W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l73 lab=ITC}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=IIN}
C {lab_pin.sym} 1220 1170 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l76 lab=VDD}
T {TC bias tail I/4} 1140 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=Mmsu W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l77 lab=ISU}
C {lab_pin.sym} 1780 1200 0 0 {name=l78 lab=IIN}
C {lab_pin.sym} 1820 1170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1820 1200 0 1 {name=l80 lab=VDD}
T {start-up sense I/4} 1740 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=Mmb1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l81 lab=nb}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=IIN}
C {lab_pin.sym} 20 1470 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l84 lab=VDD}
T {cascode bias copy I/4} -60 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=Mnb1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l85 lab=nb}
C {lab_pin.sym} 580 1500 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 620 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l88 lab=VSS}
T {long NMOS diode for the bias sink} 540 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mnb2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l89 lab=PCAS}
C {lab_pin.sym} 1180 1500 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 1220 1530 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l92 lab=VSS}
T {sink for the cascode bias diode} 1140 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=Mmb2 W=1.5 L=4 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l93 lab=PCAS}
C {lab_pin.sym} 1780 1500 0 0 {name=l94 lab=PCAS}
C {lab_pin.sym} 1820 1470 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1820 1500 0 1 {name=l96 lab=VDD}
T {W/L 3/40 of a unit, shares V_SD between mirror and cascode at ff, 85 C} 1740 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mpd1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l97 lab=IIN}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=RUN}
C {lab_pin.sym} 20 1770 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l100 lab=VDD}
T {power-down clamp} -60 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=Mpd2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l101 lab=PCAS}
C {lab_pin.sym} 580 1800 0 0 {name=l102 lab=RUN}
C {lab_pin.sym} 620 1770 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 620 1800 0 1 {name=l104 lab=VDD}
T {power-down clamp} 540 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=Mpd3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l105 lab=nb}
C {lab_pin.sym} 1180 1800 0 0 {name=l106 lab=RUN_B}
C {lab_pin.sym} 1220 1830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l108 lab=VSS}
T {power-down clamp} 1140 1860 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1800 1800 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1770 0 1 {name=l109 lab=IIN}
C {lab_pin.sym} 1800 1830 0 1 {name=l110 lab=VSS}
T {wire-load estimate, mirror gate line} 1740 1860 0 0 0.2 0.2 {layer=4}
