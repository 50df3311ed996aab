v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bt_clock_logic.sch  reset pulse, divider and enable latch} -600 -300 0 0 0.5 0.5 {}
T {Imported from its SPICE draft by tools/spice_to_xschem.py} -600 -250 0 0 0.3 0.3 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 60 0 0 {name=p3 lab=EN}
C {iopin.sym} -500 90 0 0 {name=p4 lab=CMP}
C {iopin.sym} -500 120 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -500 150 0 0 {name=p6 lab=PCAS}
C {iopin.sym} -500 180 0 0 {name=p7 lab=RST}
C {iopin.sym} -500 210 0 0 {name=p8 lab=RUN}
C {iopin.sym} -500 240 0 0 {name=p9 lab=RUN_B}
C {iopin.sym} -500 270 0 0 {name=p10 lab=CLK_OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mext1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ext1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reset extension
HOLD is charged by bias units after CMP falls, so the extension scales with I like the ramp.
The MIM capacitor sets most of the HOLD load and matches the ramp capacitor type.
one bias unit, I/4} -60 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mextc1 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=PCAS}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=ext1}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {unit cascode} 540 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mext2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=ext2}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {one bias unit, I/4} 1140 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mextc2 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=PCAS}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 lab=ext2}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {unit cascode} 1740 60 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=Mext3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=ext3}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {one bias unit, I/4} -60 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=Mextc3 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=PCAS}
C {lab_pin.sym} 620 270 0 1 {name=l23 lab=ext3}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=VDD}
T {unit cascode} 540 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=Mext4 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l25 lab=ext4}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=PBIAS}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VDD}
T {one bias unit, I/4} 1140 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=Mextc4 W=5 L=1 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l29 lab=hold}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=PCAS}
C {lab_pin.sym} 1820 270 0 1 {name=l31 lab=ext4}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VDD}
T {unit cascode} 1740 360 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Chold model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l33 lab=hold}
C {lab_pin.sym} 0 630 0 1 {name=l34 lab=VSS}
T {sets the extension with four units} -60 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mdump W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l35 lab=hold}
C {lab_pin.sym} 580 600 0 0 {name=l36 lab=CMP}
C {lab_pin.sym} 620 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l38 lab=VSS}
T {empties HOLD within the 0.8 ns CMP pulse at ff, 85 C} 540 660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mpark W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l39 lab=hold}
C {lab_pin.sym} 1180 600 0 0 {name=l40 lab=RUN_B}
C {lab_pin.sym} 1220 630 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l42 lab=VSS}
T {keeps HOLD low while disabled} 1140 660 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/inv_1.sym} 1800 600 0 0 {name=xholdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 600 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 1840 600 0 1 {name=l44 lab=holdn}
T {single load on HOLD} 1740 660 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/or3_4.sym} 0 900 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 860 0 0 {name=l45 lab=CMP}
C {lab_pin.sym} -60 900 0 0 {name=l46 lab=holdn}
C {lab_pin.sym} -60 940 0 0 {name=l47 lab=RUN_B}
C {lab_pin.sym} 60 900 0 1 {name=l48 lab=RST}
T {reset driver
only kit cell between CMP and RST, drives the ramp switch} -60 960 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/dfrbp_2.sym} 600 900 0 0 {name=xdivide VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 880 0 0 {name=l49 lab=RST}
C {lab_pin.sym} 510 900 0 0 {name=l50 lab=clk_n}
C {lab_pin.sym} 510 920 0 0 {name=l51 lab=RUN}
C {lab_pin.sym} 690 880 0 1 {name=l52 lab=CLK_OUT}
C {lab_pin.sym} 690 900 0 1 {name=l53 lab=clk_n}
T {divide by two
Clocked by RST rather than CMP because RST has a guaranteed minimum width and kit-cell edges.
drive for the CLK_OUT load} 540 960 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/dlxtn_1.sym} 1200 900 0 0 {name=xgate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 890 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1110 910 0 0 {name=l55 lab=CLK_OUT}
C {lab_pin.sym} 1290 890 0 1 {name=l56 lab=run_latch}
T {enable gating
EN passes only while CLK_OUT is low, so the last CLK_OUT pulse is never cut short.
minimum latch, light load} 1140 960 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/buf_2.sym} 1800 900 0 0 {name=xrun VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 900 0 0 {name=l57 lab=run_latch}
C {lab_pin.sym} 1840 900 0 1 {name=l58 lab=RUN}
T {drives RUN to every block} 1740 960 0 0 0.2 0.2 {layer=4}
C {sky130_stdcells/inv_2.sym} 0 1200 0 0 {name=xrunb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1200 0 0 {name=l59 lab=run_latch}
C {lab_pin.sym} 40 1200 0 1 {name=l60 lab=RUN_B}
T {drives RUN_B to every block} -60 1260 0 0 0.2 0.2 {layer=4}
C {capa.sym} 600 1200 0 0 {name=Cwire_cmp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1170 0 1 {name=l61 lab=CMP}
C {lab_pin.sym} 600 1230 0 1 {name=l62 lab=VSS}
T {wire-load estimates
wire-load estimate, CMP from the comparator} 540 1260 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1200 1200 0 0 {name=Cwire_rst m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1170 0 1 {name=l63 lab=RST}
C {lab_pin.sym} 1200 1230 0 1 {name=l64 lab=VSS}
T {wire-load estimate, RST to the ramp switch} 1140 1260 0 0 0.2 0.2 {layer=4}
C {capa.sym} 1800 1200 0 0 {name=Cwire_run m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1170 0 1 {name=l65 lab=RUN}
C {lab_pin.sym} 1800 1230 0 1 {name=l66 lab=VSS}
T {wire-load estimate, RUN across the macro} 1740 1260 0 0 0.2 0.2 {layer=4}
C {capa.sym} 0 1500 0 0 {name=Cwire_runb m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1470 0 1 {name=l67 lab=RUN_B}
C {lab_pin.sym} 0 1530 0 1 {name=l68 lab=VSS}
T {wire-load estimate, RUN_B across the macro} -60 1560 0 0 0.2 0.2 {layer=4}
