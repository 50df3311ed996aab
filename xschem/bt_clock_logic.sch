v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 700 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 490 0 1 {name=p3 lab=EN}
C {iopin.sym} 0 100 0 1 {name=p4 lab=CMP}
C {iopin.sym} 0 -270 0 1 {name=p5 lab=PBIAS}
C {iopin.sym} 0 -230 0 1 {name=p6 lab=PCAS}
C {iopin.sym} 2600 -200 0 0 {name=p7 lab=RST}
C {iopin.sym} 2600 420 0 0 {name=p8 lab=RUN}
C {iopin.sym} 2600 580 0 0 {name=p9 lab=RUN_B}
C {iopin.sym} 2600 -60 0 0 {name=p10 lab=CLK_OUT}
T {bt_clock_logic  reset pulse, divider and enable latch} 0 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -340 0 0 {name=Mext1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=Mextc1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -370 220 -420 {}
N 220 -340 330 -340 {}
N 330 -340 330 -420 {}
N 180 -340 180 -270 {}
N 220 -310 220 -190 {}
C {lab_wire.sym} 220 -290 0 0 {name=l7 lab=ext1}
N 180 -160 180 -230 {}
N 220 -160 330 -160 {}
C {lab_pin.sym} 330 -160 0 1 {name=l10 lab=VDD}
N 220 -130 220 -60 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -340 0 0 {name=Mext2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -160 0 0 {name=Mextc2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 440 -370 440 -420 {}
N 440 -340 550 -340 {}
N 550 -340 550 -420 {}
N 400 -340 400 -270 {}
N 440 -310 440 -190 {}
C {lab_wire.sym} 440 -290 0 0 {name=l19 lab=ext2}
N 400 -160 400 -230 {}
N 440 -160 550 -160 {}
C {lab_pin.sym} 550 -160 0 1 {name=l22 lab=VDD}
N 440 -130 440 -60 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -340 0 0 {name=Mext3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -160 0 0 {name=Mextc3 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 660 -370 660 -420 {}
N 660 -340 770 -340 {}
N 770 -340 770 -420 {}
N 620 -340 620 -270 {}
N 660 -310 660 -190 {}
C {lab_wire.sym} 660 -290 0 0 {name=l319 lab=ext3}
N 620 -160 620 -230 {}
N 660 -160 770 -160 {}
C {lab_pin.sym} 770 -160 0 1 {name=l322 lab=VDD}
N 660 -130 660 -60 {}
N 0 -420 770 -420 {}
N 0 -270 620 -270 {}
N 0 -230 620 -230 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 20 0 0 {name=Chold model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 20 0 0 {name=Mdump W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 20 0 0 {name=Mpark W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} 1640 -60 0 0 {name=xholdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 220 -60 1600 -60 {}
C {lab_wire.sym} 1000 -60 0 0 {name=l56 lab=hold}
N 1080 -10 1080 -60 {}
N 1080 50 1080 200 {}
N 1080 20 1190 20 {}
N 1190 20 1190 200 {}
N 1340 -10 1340 -60 {}
N 1340 50 1340 200 {}
N 1340 20 1460 20 {}
N 1460 20 1460 200 {}
N 1540 -60 1540 -10 {}
N 1540 50 1540 200 {}
N 1300 20 1260 20 {}
C {lab_pin.sym} 1260 20 0 0 {name=l68 lab=RUN_B}
N 0 100 100 100 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 760 40 0 0 {name=xlate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 40 0 0 {name=l134 lab=RST}
N 800 40 860 40 {}
C {lab_wire.sym} 830 40 0 0 {name=l135 lab=rst_late}
C {sky130_stdcells/nor2_1.sym} 920 20 0 0 {name=xidle VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 0 0 0 {name=l131 lab=RST}
N 980 20 1040 20 {}
C {lab_wire.sym} 1020 20 0 0 {name=l130 lab=rst_b}
C {sky130_stdcells/nand3b_4.sym} 1960 -60 0 0 {name=xset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 100 100 100 120 {}
N 100 180 100 200 {}
C {lab_pin.sym} 0 200 0 0 {name=l75 lab=VSS}
N 0 200 1540 200 {}
C {sky130_stdcells/dfrbp_2.sym} 2320 -40 0 0 {name=xdivide VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1680 -60 1700 -60 {}
N 1700 -60 1700 -80 {}
N 1700 -80 1720 -80 {}
C {sky130_stdcells/nand2_1.sym} 1780 -60 0 0 {name=xclear VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1720 -40 0 0 {name=l132 lab=RST}
N 1840 -60 1900 -60 {}
C {lab_wire.sym} 1870 -60 0 0 {name=l133 lab=qb}
C {lab_wire.sym} 1690 -60 0 0 {name=l79 lab=holdn}
N 1900 -100 1860 -100 {}
C {lab_pin.sym} 1860 -100 0 0 {name=l81 lab=CMP}
N 1900 -20 1860 -20 {}
C {lab_pin.sym} 1860 -20 0 0 {name=l83 lab=RUN}
C {sky130_stdcells/dlxtn_1.sym} 300 500 0 0 {name=xgate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2020 -60 2230 -60 {}
C {sky130_stdcells/buf_2.sym} 700 420 0 0 {name=xrun VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2060 -60 2060 10 {}
N 2060 70 2060 120 {}
C {lab_pin.sym} 2060 120 0 0 {name=l89 lab=VSS}
N 2110 -60 2110 -200 {}
N 2110 -200 2600 -200 {}
N 2410 -40 2450 -40 {}
N 2450 -40 2450 40 {}
N 2450 40 2150 40 {}
N 2150 40 2150 -40 {}
N 2150 -40 2230 -40 {}
C {lab_wire.sym} 2330 40 0 0 {name=l97 lab=clk_n}
C {lab_pin.sym} 2230 -20 0 0 {name=l98 lab=RUN}
N 2410 -60 2600 -60 {}
C {sky130_stdcells/inv_2.sym} 700 580 0 0 {name=xrunb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {capa.sym} 100 150 0 0 {name=Cwire_cmp m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 2060 40 0 0 {name=Cwire_rst m=1 value=10f footprint=1206 device="wire load"}
N 0 490 210 490 {}
N 210 510 190 510 {}
N 190 510 190 560 {}
C {lab_pin.sym} 190 560 0 0 {name=l106 lab=CLK_OUT}
N 390 490 560 490 {}
N 560 490 560 420 {}
N 560 420 660 420 {}
N 560 490 560 580 {}
N 560 580 660 580 {}
C {lab_wire.sym} 500 490 0 0 {name=l112 lab=run_latch}
N 740 420 2600 420 {}
N 740 580 2600 580 {}
C {capa.sym} 1000 470 0 0 {name=Cwire_run m=1 value=30f footprint=1206 device="wire load"}
N 1000 420 1000 440 {}
C {lab_pin.sym} 1000 500 0 0 {name=l117 lab=VSS}
C {capa.sym} 1200 630 0 0 {name=Cwire_runb m=1 value=30f footprint=1206 device="wire load"}
N 1200 580 1200 600 {}
N 0 700 1200 700 {}
N 1200 700 1200 660 {}
T {reset extension, three bias units of I/4 with LV cascodes
HOLD charges from ground while RST is high, so the extension scales with I like the ramp
and does not depend on the width of the CMP pulse} 200 -600 0 0 0.2 0.2 {layer=4}
T {smallest MIM; with the device
loads on HOLD it sets about
2.2 ns at code 127, ff_hot} 1580 70 0 0 0.2 0.2 {layer=4}
T {holds HOLD at ground between resets
and sinks the units' 3I/4 there; turns on
a delay cell after RST falls, so that
HOLD cannot clear the latch twice} 700 130 0 0 0.2 0.2 {layer=4}
T {keeps HOLD low while disabled} 1240 230 0 0 0.2 0.2 {layer=4}
T {extension threshold, about
half of VDD, so the extension
grows with VDD and offsets the
kit cells' delays} 1560 -200 0 0 0.2 0.2 {layer=4}
T {trip latch: CMP sets RST, the
extension clears it; CMP ends when
PH changes and may pulse again in
the reset, which the latch ignores;
drives the ramp switch} 1760 -330 0 0 0.2 0.2 {layer=4}
T {divide by two, clocked by RST rather than CMP
because RST has a guaranteed minimum width
and kit-cell edges, drive for the CLK_OUT load} 2240 70 0 0 0.2 0.2 {layer=4}
T {enable gating, minimum latch, light load
EN passes only while CLK_OUT is low, but a fall
just before a CLK_OUT rise can leave a runt pulse} 200 360 0 0 0.2 0.2 {layer=4}
T {drives RUN to every block} 780 360 0 0 0.2 0.2 {layer=4}
T {drives RUN_B to every block} 780 620 0 0 0.2 0.2 {layer=4}
T {wire load, CMP from the comparator} 40 230 0 0 0.2 0.2 {layer=4}
T {wire load, RST
to the ramp switch} 2080 140 0 0 0.2 0.2 {layer=4}
T {wire load, RUN across the macro} 1080 480 0 0 0.2 0.2 {layer=4}
T {wire load, RUN_B across the macro} 1280 640 0 0 0.2 0.2 {layer=4}
