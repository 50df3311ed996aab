v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -900 400 0 1 {name=p2 lab=VSS}
C {iopin.sym} -900 40 0 1 {name=p3 lab=INP}
C {iopin.sym} -900 -180 0 1 {name=p4 lab=INM}
C {iopin.sym} -900 -270 0 1 {name=p5 lab=PBIAS}
C {iopin.sym} -900 300 0 1 {name=p6 lab=RUN}
C {iopin.sym} -900 340 0 1 {name=p7 lab=RUN_B}
C {iopin.sym} -900 230 0 1 {name=p8 lab=PH}
C {iopin.sym} 2780 80 0 0 {name=p9 lab=CMP}
T {bt_comparator  two-stage comparator, chopped by PH} -900 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -340 0 0 {name=Mtail1 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -340 0 0 {name=Mtail2 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -340 0 0 {name=Mtail3 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -340 0 0 {name=Mtail4 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -340 0 0 {name=Mtail5 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -340 0 0 {name=Mtail6 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -340 0 0 {name=Mtail7 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -340 0 0 {name=Mtail8 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -340 0 0 {name=Mtail9 W=5 L=4 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 120 -370 120 -420 {}
N 120 -340 230 -340 {}
N 230 -340 230 -420 {}
N 80 -340 80 -270 {}
N 120 -310 120 -230 {}
N 300 -370 300 -420 {}
N 300 -340 410 -340 {}
N 410 -340 410 -420 {}
N 260 -340 260 -270 {}
N 300 -310 300 -230 {}
N 480 -370 480 -420 {}
N 480 -340 590 -340 {}
N 590 -340 590 -420 {}
N 440 -340 440 -270 {}
N 480 -310 480 -230 {}
N 660 -370 660 -420 {}
N 660 -340 770 -340 {}
N 770 -340 770 -420 {}
N 620 -340 620 -270 {}
N 660 -310 660 -230 {}
N 840 -370 840 -420 {}
N 840 -340 950 -340 {}
N 950 -340 950 -420 {}
N 800 -340 800 -270 {}
N 840 -310 840 -230 {}
N 1020 -370 1020 -420 {}
N 1020 -340 1130 -340 {}
N 1130 -340 1130 -420 {}
N 980 -340 980 -270 {}
N 1020 -310 1020 -230 {}
N 1200 -370 1200 -420 {}
N 1200 -340 1310 -340 {}
N 1310 -340 1310 -420 {}
N 1160 -340 1160 -270 {}
N 1200 -310 1200 -230 {}
N 1380 -370 1380 -420 {}
N 1380 -340 1490 -340 {}
N 1490 -340 1490 -420 {}
N 1340 -340 1340 -270 {}
N 1380 -310 1380 -230 {}
N 1560 -370 1560 -420 {}
N 1560 -340 1670 -340 {}
N 1670 -340 1670 -420 {}
N 1520 -340 1520 -270 {}
N 1560 -310 1560 -230 {}
N 0 -420 1670 -420 {}
N 0 -270 1520 -270 {}
N 120 -230 1560 -230 {}
C {lab_wire.sym} 700 -230 0 0 {name=l57 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=Minp W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -60 0 1 {name=Minm W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -90 320 -130 {}
N 320 -130 540 -130 {}
N 540 -130 540 -90 {}
N 320 -60 430 -60 {}
N 540 -60 430 -60 {}
N 430 -60 430 -130 {}
N 430 -130 430 -230 {}
N 0 -60 280 -60 {}
N 0 -180 620 -180 {}
N 620 -180 620 -60 {}
N 620 -60 580 -60 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 100 0 1 {name=Mloada W=3 L=1.5 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 100 0 0 {name=Mloadb W=3 L=1.5 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 320 -30 320 70 {}
N 540 -30 540 70 {}
N 320 40 380 40 {}
N 380 40 380 100 {}
N 380 100 360 100 {}
C {lab_pin.sym} 380 40 0 1 {name=l78 lab=da}
N 540 40 480 40 {}
N 480 40 480 100 {}
N 480 100 500 100 {}
C {lab_pin.sym} 480 40 0 0 {name=l82 lab=db}
N 320 130 320 400 {}
N 320 100 220 100 {}
N 220 100 220 400 {}
N 540 130 540 400 {}
N 540 100 640 100 {}
N 640 100 640 400 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 160 0 0 {name=Mcopya W=1.5 L=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -60 0 1 {name=Mmirror W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -60 0 0 {name=Msource W=2 L=1 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=Mcopyb W=3 L=1.5 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 860 -90 860 -160 {}
N 860 -60 750 -60 {}
N 750 -60 750 -160 {}
N 860 -30 860 130 {}
N 860 190 860 400 {}
N 860 160 960 160 {}
N 960 160 960 400 {}
N 820 160 780 160 {}
C {lab_pin.sym} 780 160 0 0 {name=l101 lab=da}
N 1120 -90 1120 -160 {}
N 1120 -60 1230 -60 {}
N 1230 -60 1230 -160 {}
N 1120 -30 1120 130 {}
N 1120 190 1120 400 {}
N 1120 160 1220 160 {}
N 1220 160 1220 400 {}
N 1080 160 1040 160 {}
C {lab_pin.sym} 1040 160 0 0 {name=l110 lab=db}
N 900 -60 1080 -60 {}
N 860 0 980 0 {}
N 980 0 980 -60 {}
C {lab_wire.sym} 860 80 0 0 {name=l114 lab=pgate}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -60 0 0 {name=Mdetect W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1360 -90 1360 -160 {}
N 1360 -60 1450 -60 {}
N 1450 -60 1450 -160 {}
N 1320 -60 1280 -60 {}
C {lab_pin.sym} 1280 -60 0 0 {name=l120 lab=RUN}
N 1120 60 1540 60 {}
N 1540 60 1540 -60 {}
N 1360 -30 1360 60 {}
C {lab_wire.sym} 1200 60 0 0 {name=l124 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 160 0 0 {name=Mdetload W=1.5 L=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -60 0 0 {name=Mbufp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 1580 -90 1580 -160 {}
N 1580 -60 1690 -60 {}
N 1690 -60 1690 -160 {}
N 1580 -30 1580 130 {}
N 1580 190 1580 400 {}
N 1580 160 1680 160 {}
N 1680 160 1680 400 {}
N 1540 160 1500 160 {}
C {lab_pin.sym} 1500 160 0 0 {name=l135 lab=da}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=Mbufn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 60 1880 60 {}
N 1880 60 1880 130 {}
N 1880 190 1880 400 {}
N 1880 160 2000 160 {}
N 2000 160 2000 400 {}
N 1840 160 1800 160 {}
C {lab_pin.sym} 1800 160 0 0 {name=l143 lab=RUN_B}
C {lab_wire.sym} 1700 60 0 0 {name=l144 lab=det}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2340 -60 0 0 {name=Minvp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 160 0 0 {name=Minvn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2080 -60 2060 -60 {}
N 2060 -60 2060 160 {}
N 2060 160 2080 160 {}
N 1880 60 2060 60 {}
N 2120 -90 2120 -160 {}
N 2120 -60 2230 -60 {}
N 2230 -60 2230 -160 {}
N 2120 -30 2120 130 {}
N 2120 190 2120 400 {}
N 2120 160 2240 160 {}
N 2240 160 2240 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -60 0 0 {name=Mclamp W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 160 0 0 {name=Mpark W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 -60 2300 -60 {}
N 2300 -60 2300 160 {}
N 2300 160 2320 160 {}
N 2120 60 2300 60 {}
N 2360 -90 2360 -160 {}
N 2360 -60 2470 -60 {}
N 2470 -60 2470 -160 {}
N 2360 -30 2360 130 {}
N 2360 190 2360 400 {}
N 2360 160 2480 160 {}
N 2480 160 2480 400 {}
C {lab_wire.sym} 2220 60 0 0 {name=l171 lab=detb}
N 2360 60 2540 60 {}
C {lab_pin.sym} 700 -160 0 0 {name=l173 lab=VDD}
N 700 -160 2470 -160 {}
N 0 400 2480 400 {}
T {tail current, nine bias units of I/4 (2.25 I), no cascode
the tail current follows the trim code anyway, and a cascode
was left under 50 mV at ss, 0 C, 1.62 V} 100 -560 0 0 0.2 0.2 {layer=4}
T {input pair, lvt for tail
headroom at ss, 0 C, 1.62 V
gate kept at 2 um^2, because a
larger gate on RAMP changes
its charge with temperature
Minp and Minm take RAMP in turn} 20 -30 0 0 0.2 0.2 {layer=4}
T {diode loads, lvt keeps the
pair saturated at ff, 85 C
1.5 um fingers at L=1.5 for offset,
the unit of every NMOS copy
W/L stays 1, because a narrower unit
lifts da and db, and the RAMP charge
then drifts more with temperature} 20 130 0 0 0.2 0.2 {layer=4}
T {second stage
Mcopya, one finger, sends half of side A into
the PMOS mirror, the branch that stays on
below the threshold in phase 0
Mmirror, 1 um fingers at L=1
Msource and Mcopyb, two fingers each, put side A
current onto OUTN and take side B current off it} 700 430 0 0 0.2 0.2 {layer=4}
T {power-down clamps, minimum size,
static hold only
OUTN is held high and DET low while
disabled, so OUT is a defined low
with every bias unit off} 1060 430 0 0 0.2 0.2 {layer=4}
T {threshold replica
OUTN is sensed against a source-gate voltage
like the mirror's, so the copies see the same
drain voltages at the trip point at any VDD
small, for a light load on OUTN
Mdetload is one finger of side A, the replica's current} 1440 430 0 0 0.2 0.2 {layer=4}
T {restoring inverter, light load on DET
output inverter, drives an inv_1 and an or3_4 input
minimum size, hvt PMOS as in the kit cells
for low leakage while disabled} 2040 430 0 0 0.2 0.2 {layer=4}

N -900 -420 0 -420 {}
N -900 -270 0 -270 {}
N -900 400 0 400 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 1 0 {name=Msw_mm W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 20 1 0 {name=Msw_pp W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 -80 1 0 {name=Msw_mp W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -130 1 0 {name=Msw_pm W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -900 -180 -230 -180 {}
N -170 -180 0 -180 {}
N -900 40 -230 40 {}
N -170 40 -40 40 {}
N -40 40 -40 -110 {}
N -40 -60 0 -60 {}
N -650 40 -650 -60 {}
N -650 -60 -530 -60 {}
N -470 -60 -100 -60 {}
N -100 -60 -100 -180 {}
N -550 -180 -550 -110 {}
N -550 -110 -430 -110 {}
N -370 -110 -40 -110 {}
C {lab_wire.sym} -70 -180 0 0 {name=l301 lab=gate_m}
C {lab_wire.sym} -110 40 0 0 {name=l302 lab=gate_p}
C {lab_pin.sym} -200 -220 0 1 {name=l303 lab=ph_b}
C {lab_pin.sym} -200 0 0 1 {name=l304 lab=ph_b}
C {lab_pin.sym} -500 -100 0 1 {name=l305 lab=PH}
C {lab_pin.sym} -400 -150 0 1 {name=l306 lab=PH}
N -200 -180 -200 -150 {}
C {lab_pin.sym} -200 -150 0 1 {name=l307 lab=VSS}
N -200 40 -200 70 {}
C {lab_pin.sym} -200 70 0 1 {name=l308 lab=VSS}
N -500 -60 -500 -30 {}
C {lab_pin.sym} -500 -30 0 1 {name=l309 lab=VSS}
N -400 -110 -400 -80 {}
C {lab_pin.sym} -400 -80 0 1 {name=l310 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -700 170 0 0 {name=Mphasep W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=Mphasen W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -720 170 -740 170 {}
N -740 170 -740 300 {}
N -740 300 -720 300 {}
N -900 230 -740 230 {}
N -680 200 -680 270 {}
N -680 235 -600 235 {}
C {lab_pin.sym} -600 235 0 1 {name=l311 lab=ph_b}
N -680 140 -680 110 {}
N -680 110 -620 110 {}
N -680 170 -620 170 {}
N -620 170 -620 110 {}
C {lab_pin.sym} -680 110 0 0 {name=l312 lab=VDD}
N -680 330 -680 400 {}
N -680 300 -620 300 {}
N -620 300 -620 400 {}
C {sky130_stdcells/xor2_1.sym} 2600 80 0 0 {name=xsense VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 2460 60 0 0 {name=l313 lab=out}
N 2500 100 2540 100 {}
C {lab_pin.sym} 2500 100 0 0 {name=l314 lab=PH}
N 2660 80 2780 80 {}
T {input swap, minimum nfet_01v8
RAMP and VREF stay below 0.6 V, so NMOS
alone passes them with 0.4 V of overdrive
at ss, 0 C, 1.62 V
one crossing, where INM meets gate_p} -880 -560 0 0 0.2 0.2 {layer=4}
T {phase inverter, minimum size,
hvt PMOS for low leakage while disabled} -880 440 0 0 0.2 0.2 {layer=4}
T {kit XOR restores the sense, so
CMP high means INP above INM
PH is low while RUN is low} 2520 160 0 0 0.2 0.2 {layer=4}
