v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -120 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 860 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 300 0 1 {name=p3 lab=IIN}
C {opin.sym} 3380 640 0 0 {name=p4 lab=PCAS}
C {opin.sym} 3380 420 0 0 {name=p5 lab=IRAMP}
C {opin.sym} 3380 380 0 0 {name=p6 lab=ITAIL}
C {opin.sym} 3380 340 0 0 {name=p7 lab=ITC}
C {opin.sym} 3380 300 0 0 {name=p8 lab=ISU}
C {ipin.sym} -400 0 0 0 {name=p9 lab=RUN}
C {ipin.sym} -400 740 0 0 {name=p10 lab=RUN_B}
T {bt_mirror  low-voltage cascode PMOS mirror} -400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=Mmi1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=Mci1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=Mmi2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 200 0 0 {name=Mci2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 0 0 {name=Mmi3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 200 0 0 {name=Mci3 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=Mmi4 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 200 0 0 {name=Mci4 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=Mmr1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=Mcr1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=Mmr2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=Mcr2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=Mmr3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 200 0 0 {name=Mcr3 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=Mmr4 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=Mcr4 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 0 0 0 {name=Mmt1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=Mmt2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 0 0 0 {name=Mmtc W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 0 0 0 {name=Mmsu W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 0 0 0 {name=Mmb1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 120 -30 120 -120 {}
N 120 0 230 0 {}
N 230 0 230 -120 {}
N 80 0 80 80 {}
N 340 -30 340 -120 {}
N 340 0 450 0 {}
N 450 0 450 -120 {}
N 300 0 300 80 {}
N 560 -30 560 -120 {}
N 560 0 670 0 {}
N 670 0 670 -120 {}
N 520 0 520 80 {}
N 780 -30 780 -120 {}
N 780 0 890 0 {}
N 890 0 890 -120 {}
N 740 0 740 80 {}
N 1060 -30 1060 -120 {}
N 1060 0 1170 0 {}
N 1170 0 1170 -120 {}
N 1020 0 1020 80 {}
N 1280 -30 1280 -120 {}
N 1280 0 1390 0 {}
N 1390 0 1390 -120 {}
N 1240 0 1240 80 {}
N 1500 -30 1500 -120 {}
N 1500 0 1610 0 {}
N 1610 0 1610 -120 {}
N 1460 0 1460 80 {}
N 1720 -30 1720 -120 {}
N 1720 0 1830 0 {}
N 1830 0 1830 -120 {}
N 1680 0 1680 80 {}
N 2000 -30 2000 -120 {}
N 2000 0 2110 0 {}
N 2110 0 2110 -120 {}
N 1960 0 1960 80 {}
N 2220 -30 2220 -120 {}
N 2220 0 2330 0 {}
N 2330 0 2330 -120 {}
N 2180 0 2180 80 {}
N 2500 -30 2500 -120 {}
N 2500 0 2610 0 {}
N 2610 0 2610 -120 {}
N 2460 0 2460 80 {}
N 2780 -30 2780 -120 {}
N 2780 0 2890 0 {}
N 2890 0 2890 -120 {}
N 2740 0 2740 80 {}
N 3060 -30 3060 -120 {}
N 3060 0 3170 0 {}
N 3170 0 3170 -120 {}
N 3020 0 3020 80 {}
N 0 80 3020 80 {}
N -400 -120 3170 -120 {}
N 120 30 120 170 {}
N 80 200 80 140 {}
N 120 200 230 200 {}
C {lab_pin.sym} 230 200 0 1 {name=l78 lab=VDD}
N 340 30 340 170 {}
N 300 200 300 140 {}
N 340 200 450 200 {}
C {lab_pin.sym} 450 200 0 1 {name=l82 lab=VDD}
N 560 30 560 170 {}
N 520 200 520 140 {}
N 560 200 670 200 {}
C {lab_pin.sym} 670 200 0 1 {name=l86 lab=VDD}
N 780 30 780 170 {}
N 740 200 740 140 {}
N 780 200 890 200 {}
C {lab_pin.sym} 890 200 0 1 {name=l90 lab=VDD}
N 1060 30 1060 170 {}
N 1020 200 1020 140 {}
N 1060 200 1170 200 {}
C {lab_pin.sym} 1170 200 0 1 {name=l94 lab=VDD}
N 1280 30 1280 170 {}
N 1240 200 1240 140 {}
N 1280 200 1390 200 {}
C {lab_pin.sym} 1390 200 0 1 {name=l98 lab=VDD}
N 1500 30 1500 170 {}
N 1460 200 1460 140 {}
N 1500 200 1610 200 {}
C {lab_pin.sym} 1610 200 0 1 {name=l102 lab=VDD}
N 1720 30 1720 170 {}
N 1680 200 1680 140 {}
N 1720 200 1830 200 {}
C {lab_pin.sym} 1830 200 0 1 {name=l106 lab=VDD}
N 60 140 1680 140 {}
C {lab_pin.sym} 60 140 0 0 {name=l108 lab=PCAS}
C {lab_wire.sym} 120 110 0 0 {name=l109 lab=ni1}
C {lab_wire.sym} 1060 110 0 0 {name=l110 lab=nr1}
C {lab_wire.sym} 340 110 0 0 {name=l111 lab=ni2}
C {lab_wire.sym} 1280 110 0 0 {name=l112 lab=nr2}
C {lab_wire.sym} 560 110 0 0 {name=l113 lab=ni3}
C {lab_wire.sym} 1500 110 0 0 {name=l114 lab=nr3}
C {lab_wire.sym} 780 110 0 0 {name=l115 lab=ni4}
C {lab_wire.sym} 1720 110 0 0 {name=l116 lab=nr4}
N 120 230 120 300 {}
N 340 230 340 300 {}
N 560 230 560 300 {}
N 780 230 780 300 {}
N -400 300 780 300 {}
N 0 80 0 300 {}
N 1060 230 1060 420 {}
N 1280 230 1280 420 {}
N 1500 230 1500 420 {}
N 1720 230 1720 420 {}
N 1060 420 3380 420 {}
N 2000 30 2000 380 {}
N 2220 30 2220 380 {}
N 2000 380 3380 380 {}
N 2500 30 2500 340 {}
N 2500 340 3380 340 {}
N 2780 30 2780 300 {}
N 2780 300 3380 300 {}
N 3060 30 3060 50 {}
C {lab_pin.sym} 3060 50 0 1 {name=l136 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 140 740 0 1 {name=Mnb1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -140 -30 -140 -120 {}
N -140 0 -50 0 {}
N -50 0 -50 -120 {}
N -140 30 -140 300 {}
N -400 0 -180 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 740 0 0 {name=Mnb2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -320 300 -320 350 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 560 0 0 {name=Mmb2 W=1.5 L=4 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 0 0 0 {name=Mpd1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 560 0 0 {name=Mpd2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 740 0 0 {name=Mpd3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} -320 380 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 160 480 0 0 {name=l150 lab=VDD}
N 580 560 670 560 {}
N 670 560 670 480 {}
N 160 480 670 480 {}
N 320 530 320 480 {}
N 580 530 580 480 {}
N 320 560 430 560 {}
N 430 560 430 480 {}
N 280 560 260 560 {}
N 260 560 260 620 {}
N 260 620 320 620 {}
N 320 590 320 640 {}
N 320 640 3380 640 {}
N 580 590 580 640 {}
N 540 560 500 560 {}
C {lab_pin.sym} 500 560 0 0 {name=l165 lab=RUN}
N 320 710 320 640 {}
N 160 740 280 740 {}
N 120 710 120 680 {}
N 120 680 200 680 {}
N 200 680 200 740 {}
N -120 710 -120 680 {}
N -120 680 120 680 {}
C {lab_pin.sym} -120 680 0 0 {name=l173 lab=nb}
N -400 740 -160 740 {}
N 320 770 320 860 {}
N 320 740 410 740 {}
N 410 740 410 860 {}
N 120 770 120 860 {}
N 120 740 30 740 {}
N 30 740 30 860 {}
N -120 770 -120 860 {}
N -120 740 -10 740 {}
N -10 740 -10 860 {}
N 320 740 410 740 {}
N 410 740 410 860 {}
N -400 860 410 860 {}
N -320 410 -320 860 {}
T {input, 4 units of 20 um^2 set the ratio
LV cascodes, V_SD of a unit about 0.3 V} 100 -260 0 0 0.2 0.2 {layer=4}
T {RAMP output, common centroid with the input
cascode keeps the ratio flat to 0.1% over RAMP 0 to 0.5 V} 1040 -260 0 0 0.2 0.2 {layer=4}
T {OTA tail I/2
no cascode, to leave headroom} 1980 -260 0 0 0.2 0.2 {layer=4}
T {TC bias tail I/4} 2480 -260 0 0 0.2 0.2 {layer=4}
T {start-up sense I/4} 2760 -260 0 0 0.2 0.2 {layer=4}
T {cascode bias copy I/4} 3040 -260 0 0 0.2 0.2 {layer=4}
T {power-down clamp} -380 -60 0 0 0.2 0.2 {layer=4}
T {wire-load estimate,
mirror gate line} -300 440 0 0 0.2 0.2 {layer=4}
T {W/L 3/40 of a unit, shares V_SD between
mirror and cascode at ff, 85 C} 380 500 0 0 0.2 0.2 {layer=4}
T {power-down clamp} 640 580 0 0 0.2 0.2 {layer=4}
T {sink for the cascode bias diode} 380 790 0 0 0.2 0.2 {layer=4}
T {long NMOS diode for the bias sink} -40 880 0 0 0.2 0.2 {layer=4}
T {power-down clamp} -380 790 0 0 0.2 0.2 {layer=4}
