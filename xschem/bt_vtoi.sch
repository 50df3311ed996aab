v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bt_vtoi.sch  V-to-I converter and TC bias} -600 -300 0 0 0.5 0.5 {}
T {Imported from its SPICE draft by tools/spice_to_xschem.py} -600 -250 0 0 0.3 0.3 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 60 0 0 {name=p3 lab=VREF}
C {iopin.sym} -500 90 0 0 {name=p4 lab=VR}
C {ipin.sym} -500 120 0 0 {name=p5 lab=VFB}
C {opin.sym} -500 150 0 0 {name=p6 lab=IOUT}
C {ipin.sym} -500 180 0 0 {name=p7 lab=ITAIL}
C {ipin.sym} -500 210 0 0 {name=p8 lab=ITC}
C {ipin.sym} -500 240 0 0 {name=p9 lab=ISU}
C {opin.sym} -500 270 0 0 {name=p10 lab=VTC}
C {opin.sym} -500 300 0 0 {name=p11 lab=VTAP}
C {ipin.sym} -500 330 0 0 {name=p12 lab=VTFB}
C {ipin.sym} -500 360 0 0 {name=p13 lab=RUN}
C {ipin.sym} -500 390 0 0 {name=p14 lab=RUN_B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mp1 W=160 L=0.35 nf=16 mult=1 ad=23.2 as=26.1 pd=164.6 ps=185.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=o1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ITAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=ITAIL}
T {weak inversion, L=0.35 and wide, tail saturated at ss, 0 C, 1.62 V, 0.8 mV sigma} -60 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mp2 W=160 L=0.35 nf=16 mult=1 ad=23.2 as=26.1 pd=164.6 ps=185.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=og}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VFB}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=ITAIL}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=ITAIL}
T {matched to the diode side, gate on V_R through VFB} 540 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mn1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=o1}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {long load for gain and matching} 1140 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mn2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=og}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=o1}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
T {load mirror output} 1740 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=Mf W=48 L=0.5 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=IOUT}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=og}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VR}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {lvt, wide for weak inversion, keeps the OTA output side saturated at 85 C} -60 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Ccc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l21 lab=og}
C {lab_pin.sym} 600 330 0 1 {name=l22 lab=VSS}
T {dominant pole, PM 75 deg at both code ends} 540 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mp3 W=80 L=0.35 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l23 lab=o3}
C {lab_pin.sym} 1180 300 0 0 {name=l24 lab=VREF}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=ITC}
C {lab_pin.sym} 1220 300 0 1 {name=l26 lab=ITC}
T {TC bias amplifier pair, 1.1 mV sigma} 1140 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=Mp4 W=80 L=0.35 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l27 lab=og2}
C {lab_pin.sym} 1780 300 0 0 {name=l28 lab=VTFB}
C {lab_pin.sym} 1820 270 0 1 {name=l29 lab=ITC}
C {lab_pin.sym} 1820 300 0 1 {name=l30 lab=ITC}
T {TC bias pair, gate on divider tap} 1740 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mn3 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=o3}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=o3}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=VSS}
T {TC bias load diode} -60 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mn4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l35 lab=og2}
C {lab_pin.sym} 580 600 0 0 {name=l36 lab=o3}
C {lab_pin.sym} 620 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l38 lab=VSS}
T {TC bias load mirror} 540 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=Mf2 W=100 L=0.5 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l40 lab=og2}
C {lab_pin.sym} 1220 630 0 1 {name=l41 lab=VTC}
C {lab_pin.sym} 1220 600 0 1 {name=l42 lab=VSS}
T {weak inversion keeps the TC pair saturated} 1140 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=Ccc2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l43 lab=og2}
C {lab_pin.sym} 1800 630 0 1 {name=l44 lab=VSS}
T {TC bias dominant pole, small enough to start at ss, 0 C; PM over 62 deg} 1740 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=Rrd1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 1 {name=l45 lab=VTC}
C {lab_pin.sym} 0 870 0 1 {name=l46 lab=d1}
C {lab_pin.sym} -20 900 0 0 {name=l47 lab=VSS}
T {divider 12 equal units, tap after 2, V_TC = 1.2 VREF} -60 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=Rrd2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 930 0 1 {name=l48 lab=d1}
C {lab_pin.sym} 600 870 0 1 {name=l49 lab=VTAP}
C {lab_pin.sym} 580 900 0 0 {name=l50 lab=VSS}
T {divider unit} 540 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=Rrd3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 930 0 1 {name=l51 lab=VTAP}
C {lab_pin.sym} 1200 870 0 1 {name=l52 lab=d3}
C {lab_pin.sym} 1180 900 0 0 {name=l53 lab=VSS}
T {divider unit} 1140 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1800 900 0 0 {name=Rrd4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 930 0 1 {name=l54 lab=d3}
C {lab_pin.sym} 1800 870 0 1 {name=l55 lab=d4}
C {lab_pin.sym} 1780 900 0 0 {name=l56 lab=VSS}
T {divider unit} 1740 960 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rrd5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1230 0 1 {name=l57 lab=d4}
C {lab_pin.sym} 0 1170 0 1 {name=l58 lab=d5}
C {lab_pin.sym} -20 1200 0 0 {name=l59 lab=VSS}
T {divider unit} -60 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=Rrd6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1230 0 1 {name=l60 lab=d5}
C {lab_pin.sym} 600 1170 0 1 {name=l61 lab=d6}
C {lab_pin.sym} 580 1200 0 0 {name=l62 lab=VSS}
T {divider unit} 540 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=Rrd7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1230 0 1 {name=l63 lab=d6}
C {lab_pin.sym} 1200 1170 0 1 {name=l64 lab=d7}
C {lab_pin.sym} 1180 1200 0 0 {name=l65 lab=VSS}
T {divider unit} 1140 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=Rrd8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1230 0 1 {name=l66 lab=d7}
C {lab_pin.sym} 1800 1170 0 1 {name=l67 lab=d8}
C {lab_pin.sym} 1780 1200 0 0 {name=l68 lab=VSS}
T {divider unit} 1740 1260 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=Rrd9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 1 {name=l69 lab=d8}
C {lab_pin.sym} 0 1470 0 1 {name=l70 lab=d9}
C {lab_pin.sym} -20 1500 0 0 {name=l71 lab=VSS}
T {divider unit} -60 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=Rrd10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1530 0 1 {name=l72 lab=d9}
C {lab_pin.sym} 600 1470 0 1 {name=l73 lab=d10}
C {lab_pin.sym} 580 1500 0 0 {name=l74 lab=VSS}
T {divider unit} 540 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=Rrd11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1530 0 1 {name=l75 lab=d10}
C {lab_pin.sym} 1200 1470 0 1 {name=l76 lab=d11}
C {lab_pin.sym} 1180 1500 0 0 {name=l77 lab=VSS}
T {divider unit} 1140 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=Rrd12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1530 0 1 {name=l78 lab=d11}
C {lab_pin.sym} 1800 1470 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1780 1500 0 0 {name=l80 lab=VSS}
T {divider unit, 47 kOhm each, 0.9 uA in all} 1740 1560 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Msn W=0.42 L=8 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l81 lab=ISU}
C {lab_pin.sym} -20 1800 0 0 {name=l82 lab=VREF}
C {lab_pin.sym} 20 1830 0 1 {name=l83 lab=sn}
C {lab_pin.sym} 20 1800 0 1 {name=l84 lab=VSS}
T {start-up sense pull-down, tens of nA from VREF} -60 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=Msn2 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l85 lab=sn}
C {lab_pin.sym} 580 1800 0 0 {name=l86 lab=RUN}
C {lab_pin.sym} 620 1830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 1800 0 1 {name=l88 lab=VSS}
T {cuts the sense current in power-down} 540 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=Msp0 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l89 lab=kick}
C {lab_pin.sym} 1180 1800 0 0 {name=l90 lab=RUN_B}
C {lab_pin.sym} 1220 1770 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1220 1800 0 1 {name=l92 lab=VDD}
T {start-up supply, open in power-down} 1140 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=Msp1 W=0.42 L=1 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l93 lab=og}
C {lab_pin.sym} 1780 1800 0 0 {name=l94 lab=ISU}
C {lab_pin.sym} 1820 1770 0 1 {name=l95 lab=kick}
C {lab_pin.sym} 1820 1800 0 1 {name=l96 lab=VDD}
T {start-up kick into the main follower gate} 1740 1860 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Msp2 W=0.42 L=1 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l97 lab=og2}
C {lab_pin.sym} -20 2100 0 0 {name=l98 lab=ISU}
C {lab_pin.sym} 20 2070 0 1 {name=l99 lab=kick}
C {lab_pin.sym} 20 2100 0 1 {name=l100 lab=VDD}
T {start-up kick into the TC follower gate} -60 2160 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=Msn3 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l101 lab=ISU}
C {lab_pin.sym} 580 2100 0 0 {name=l102 lab=RUN_B}
C {lab_pin.sym} 620 2130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 620 2100 0 1 {name=l104 lab=VSS}
T {ISU is held low in power-down, so the kick starts at the enable edge
instead of after the weak pull-down has discharged it.} 540 2160 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Mc1 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l105 lab=og}
C {lab_pin.sym} 1180 2100 0 0 {name=l106 lab=RUN_B}
C {lab_pin.sym} 1220 2130 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l108 lab=VSS}
T {power-down clamp} 1140 2160 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=Mc2 W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l109 lab=og2}
C {lab_pin.sym} 1780 2100 0 0 {name=l110 lab=RUN_B}
C {lab_pin.sym} 1820 2130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 2100 0 1 {name=l112 lab=VSS}
T {power-down clamp} 1740 2160 0 0 0.2 0.2 {layer=4}
