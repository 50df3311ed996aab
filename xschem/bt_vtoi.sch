v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 200 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 1580 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=VREF}
C {iopin.sym} 1700 -180 0 0 {name=p4 lab=VR}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=VFB}
C {opin.sym} 1700 -480 0 0 {name=p6 lab=IOUT}
C {ipin.sym} 0 -460 0 0 {name=p7 lab=ITAIL}
C {ipin.sym} 0 340 0 0 {name=p8 lab=ITC}
C {ipin.sym} 0 1240 0 0 {name=p9 lab=ISU}
C {opin.sym} 2500 460 0 0 {name=p10 lab=VTC}
C {opin.sym} 2500 520 0 0 {name=p11 lab=VTAP}
C {ipin.sym} 0 280 0 0 {name=p12 lab=VTFB}
C {ipin.sym} 0 1420 0 0 {name=p13 lab=RUN}
C {ipin.sym} 0 1000 0 0 {name=p14 lab=RUN_B}
T {bt_vtoi  V-to-I converter and TC bias} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=Mp1 W=160 L=0.35 nf=16 mult=1 ad=23.2 as=26.1 pd=164.6 ps=185.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -380 0 1 {name=Mp2 W=160 L=0.35 nf=16 mult=1 ad=23.2 as=26.1 pd=164.6 ps=185.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 1 {name=Mn1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 0 {name=Mn2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -410 320 -460 {}
N 320 -460 540 -460 {}
N 540 -460 540 -410 {}
N 320 -380 410 -380 {}
N 410 -380 410 -460 {}
N 540 -380 450 -380 {}
N 450 -380 450 -460 {}
N 280 -380 0 -380 {}
N 580 -380 620 -380 {}
N 620 -380 620 -520 {}
N 620 -520 0 -520 {}
N 320 -350 320 -190 {}
N 540 -350 540 -190 {}
N 360 -160 500 -160 {}
N 320 -240 430 -240 {}
N 430 -240 430 -160 {}
C {lab_wire.sym} 430 -240 0 0 {name=l20 lab=o1}
N 320 -130 320 -40 {}
N 540 -130 540 -40 {}
N 320 -160 230 -160 {}
N 230 -160 230 -40 {}
N 540 -160 630 -160 {}
N 630 -160 630 -40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -270 0 0 {name=Mf W=48 L=0.5 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -200 0 0 {name=Ccc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=Mp3 W=80 L=0.35 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 -270 920 -270 {}
N 920 -270 1120 -270 {}
C {lab_wire.sym} 700 -270 0 0 {name=l32 lab=og}
N 720 -270 720 -230 {}
N 720 -170 720 -40 {}
N 920 -270 920 -160 {}
N 920 -100 920 -40 {}
N 920 -130 1040 -130 {}
N 1040 -130 1040 -40 {}
N 880 -130 840 -130 {}
C {lab_pin.sym} 840 -130 0 0 {name=l40 lab=RUN_B}
N 1160 -270 1270 -270 {}
C {lab_pin.sym} 1270 -270 0 1 {name=l42 lab=VSS}
N 0 -40 1040 -40 {}
N 0 -460 320 -460 {}
C {lab_pin.sym} 0 -40 0 0 {name=l45 lab=VSS}
N 1160 -300 1160 -480 {}
N 1160 -480 1700 -480 {}
N 1160 -240 1160 -180 {}
N 1160 -180 1700 -180 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 420 0 1 {name=Mp4 W=80 L=0.35 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 640 0 1 {name=Mn3 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=Mn4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 530 0 0 {name=Mf2 W=100 L=0.5 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 320 390 320 340 {}
N 320 340 540 340 {}
N 540 340 540 390 {}
N 320 420 410 420 {}
N 410 420 410 340 {}
N 540 420 450 420 {}
N 450 420 450 340 {}
N 280 420 240 420 {}
N 580 420 620 420 {}
N 620 420 620 280 {}
N 620 280 0 280 {}
N 320 450 320 610 {}
N 540 450 540 610 {}
N 360 640 500 640 {}
N 320 560 430 560 {}
N 430 560 430 640 {}
C {lab_wire.sym} 430 560 0 0 {name=l70 lab=o3}
N 320 670 320 760 {}
N 540 670 540 760 {}
N 320 640 230 640 {}
N 230 640 230 760 {}
N 540 640 630 640 {}
N 630 640 630 760 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=Ccc2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1440 660 1 1 {name=Rrd1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1520 660 1 1 {name=Rrd2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 540 530 920 530 {}
N 920 530 1120 530 {}
C {lab_wire.sym} 700 530 0 0 {name=l82 lab=og2}
N 720 530 720 570 {}
N 720 630 720 760 {}
N 920 530 920 640 {}
N 920 700 920 760 {}
N 920 670 1040 670 {}
N 1040 670 1040 760 {}
N 880 670 840 670 {}
C {lab_pin.sym} 840 670 0 0 {name=l90 lab=RUN_B}
N 1160 530 1270 530 {}
C {lab_pin.sym} 1270 530 0 1 {name=l92 lab=VSS}
N 0 760 2390 760 {}
C {lab_pin.sym} 240 420 0 0 {name=l94 lab=VREF}
N 0 340 320 340 {}
C {lab_pin.sym} 0 760 0 0 {name=l96 lab=VSS}
N 0 200 1160 200 {}
N 1160 200 1160 500 {}
N 1160 560 1160 660 {}
N 1160 660 1410 660 {}
C {sky130_fd_pr/res_high_po.sym} 1600 660 1 1 {name=Rrd3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1680 660 1 1 {name=Rrd4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1760 660 1 1 {name=Rrd5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1840 660 1 1 {name=Rrd6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1920 660 1 1 {name=Rrd7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2000 660 1 1 {name=Rrd8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2080 660 1 1 {name=Rrd9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 660 1 1 {name=Rrd10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2240 660 1 1 {name=Rrd11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2320 660 1 1 {name=Rrd12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=Msn W=0.42 L=8 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1420 0 0 {name=Msn2 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1470 660 1490 660 {}
N 1550 660 1570 660 {}
N 1630 660 1650 660 {}
N 1710 660 1730 660 {}
N 1790 660 1810 660 {}
N 1870 660 1890 660 {}
N 1950 660 1970 660 {}
N 2030 660 2050 660 {}
N 2110 660 2130 660 {}
N 2190 660 2210 660 {}
N 2270 660 2290 660 {}
N 1440 680 1440 760 {}
N 1520 680 1520 760 {}
N 1600 680 1600 760 {}
N 1680 680 1680 760 {}
N 1760 680 1760 760 {}
N 1840 680 1840 760 {}
N 1920 680 1920 760 {}
N 2000 680 2000 760 {}
N 2080 680 2080 760 {}
N 2160 680 2160 760 {}
N 2240 680 2240 760 {}
N 2320 680 2320 760 {}
C {lab_wire.sym} 1480 660 0 0 {name=l136 lab=d1}
C {lab_wire.sym} 1640 660 0 0 {name=l137 lab=d3}
C {lab_wire.sym} 1720 660 0 0 {name=l138 lab=d4}
C {lab_wire.sym} 1800 660 0 0 {name=l139 lab=d5}
C {lab_wire.sym} 1880 660 0 0 {name=l140 lab=d6}
C {lab_wire.sym} 1960 660 0 0 {name=l141 lab=d7}
C {lab_wire.sym} 2040 660 0 0 {name=l142 lab=d8}
C {lab_wire.sym} 2120 660 0 0 {name=l143 lab=d9}
C {lab_wire.sym} 2200 660 0 0 {name=l144 lab=d10}
C {lab_wire.sym} 2280 660 0 0 {name=l145 lab=d11}
N 2350 660 2390 660 {}
N 2390 660 2390 760 {}
N 1560 660 1560 520 {}
N 1560 520 2500 520 {}
N 1340 660 1340 460 {}
N 1340 460 2500 460 {}
C {lab_pin.sym} 0 900 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Msp0 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 1140 0 0 {name=Msp1 W=0.42 L=1 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 1140 0 0 {name=Msp2 W=0.42 L=1 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 970 320 900 {}
N 320 1000 410 1000 {}
N 410 1000 410 900 {}
N 0 900 410 900 {}
N 0 1000 280 1000 {}
N 320 1030 320 1070 {}
N 320 1070 800 1070 {}
N 800 1070 800 1110 {}
N 540 1070 540 1110 {}
C {lab_wire.sym} 450 1070 0 0 {name=l165 lab=kick}
N 540 1140 630 1140 {}
C {lab_pin.sym} 630 1140 0 1 {name=l167 lab=VDD}
N 800 1140 890 1140 {}
C {lab_pin.sym} 890 1140 0 1 {name=l169 lab=VDD}
N 540 1170 540 1200 {}
C {lab_pin.sym} 540 1200 0 1 {name=l171 lab=og}
N 800 1170 800 1200 {}
C {lab_pin.sym} 800 1200 0 1 {name=l173 lab=og2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=Msn3 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=Mc1 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 670 0 0 {name=Mc2 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 1240 1320 1240 {}
N 1320 1240 1320 1290 {}
N 480 1240 480 1140 {}
N 480 1140 500 1140 {}
N 740 1240 740 1140 {}
N 740 1140 760 1140 {}
N 1020 1240 1020 1270 {}
N 980 1300 940 1300 {}
C {lab_pin.sym} 940 1300 0 0 {name=l185 lab=VREF}
N 1020 1330 1020 1390 {}
C {lab_wire.sym} 1020 1360 0 0 {name=l187 lab=sn}
N 0 1420 980 1420 {}
N 1020 1450 1020 1580 {}
N 1020 1300 1130 1300 {}
N 1130 1300 1130 1580 {}
N 1020 1420 1130 1420 {}
N 1280 1320 1240 1320 {}
C {lab_pin.sym} 1240 1320 0 0 {name=l194 lab=RUN_B}
N 1320 1350 1320 1580 {}
N 1320 1320 1440 1320 {}
N 1440 1320 1440 1580 {}
N 0 1580 1440 1580 {}
T {OTA input pair, weak inversion (L=0.35, wide)
tail saturated at ss, 0 C, 1.62 V, 0.8 mV sigma
Mp2 matched to Mp1, gate on V_R through VFB} 200 -650 0 0 0.2 0.2 {layer=4}
T {load mirror, L=2 for
gain and matching} 40 -250 0 0 0.2 0.2 {layer=4}
T {dominant pole
PM 75 deg at both code ends} 650 -345 0 0 0.2 0.2 {layer=4}
T {power-down clamp} 1040 -150 0 0 0.2 0.2 {layer=4}
T {follower, lvt and wide for weak inversion,
keeps the OTA output side saturated at 85 C} 1190 -410 0 0 0.2 0.2 {layer=4}
T {TC bias amplifier pair, 1.1 mV sigma
Mp4 gate on the divider tap through VTFB} 100 212 0 0 0.2 0.2 {layer=4}
T {TC bias load mirror} 40 550 0 0 0.2 0.2 {layer=4}
T {dominant pole, small enough to
start at ss, 0 C, PM over 62 deg} 650 455 0 0 0.2 0.2 {layer=4}
T {power-down clamp} 1040 650 0 0 0.2 0.2 {layer=4}
T {weak inversion keeps
the TC pair saturated} 1190 390 0 0 0.2 0.2 {layer=4}
T {divider, 12 equal units of 47 kOhm, 0.9 uA in all
tap after two units, V_TC = 1.2 VREF} 1460 390 0 0 0.2 0.2 {layer=4}
T {start-up supply, open in power-down} 40 925 0 0 0.2 0.2 {layer=4}
T {start-up kicks into the main (og)
and TC (og2) follower gates} 450 985 0 0 0.2 0.2 {layer=4}
T {sense pull-down,
tens of nA from VREF} 700 1285 0 0 0.2 0.2 {layer=4}
T {cuts the sense current
in power-down} 700 1445 0 0 0.2 0.2 {layer=4}
T {holds ISU low in power-down, so the
kick starts at the enable edge instead
of after the weak pull-down has
discharged it} 1480 1280 0 0 0.2 0.2 {layer=4}
