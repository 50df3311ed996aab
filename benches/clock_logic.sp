* clock_logic.sp  clock logic alone, enable falling at five phases
* KLU, a 1 ns step ceiling and a 1 fC charge tolerance, as in the other
* transient decks. The 1 fC keeps the divider's inner nodes from flipping
* within one step (design note "Transient step and solver").
.options num_threads=1 klu chgtol=1e-15

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* One CMP trip every ramp cycle of the trimmed oscillator, so CLK_OUT has the
* 250 ns period of 4.000 MHz. Each wake starts half a cycle before a trip, and
* its fall is planned from the third trip after it, which starts the second
* CLK_OUT pulse. The fall at 0.9 of the period comes 25 ns before the trip
* that would start a third pulse.
.param cycle  = 125n
.param period = {2*cycle}
.param first  = 40n
.param slot   = {5*cycle}
.param edge   = 1n
.param phase1 = 0.1
.param phase2 = 0.3
.param phase3 = 0.5
.param phase4 = 0.7
.param phase5 = 0.9
.param rise1  = {first + 0.5*cycle}
.param rise2  = {rise1 + slot}
.param rise3  = {rise2 + slot}
.param rise4  = {rise3 + slot}
.param rise5  = {rise4 + slot}
.param fall1  = {rise1 + 2.5*cycle + phase1*period}
.param fall2  = {rise2 + 2.5*cycle + phase2*period}
.param fall3  = {rise3 + 2.5*cycle + phase3*period}
.param fall4  = {rise4 + 2.5*cycle + phase4*period}
.param fall5  = {rise5 + 2.5*cycle + phase5*period}
.param stop   = {rise5 + slot}

* CMP pulse as the comparator gives it in the whole circuit at tt, 0 C,
* 1.62 V, code 74: 1.07 ns wide at half supply, 0.28 ns rise and 0.13 ns fall
* from 10 to 90%. The source's ramps run from 0 to 100%, so they are a
* quarter longer.
.param cmp_width = 1.07n
.param cmp_rise  = 0.34n
.param cmp_fall  = 0.16n

vdd   vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
ven   en_s  0 pwl(0 0
+     {rise1} 0 {rise1+edge} {vdd} {fall1} {vdd} {fall1+edge} 0
+     {rise2} 0 {rise2+edge} {vdd} {fall2} {vdd} {fall2+edge} 0
+     {rise3} 0 {rise3+edge} {vdd} {fall3} {vdd} {fall3+edge} 0
+     {rise4} 0 {rise4+edge} {vdd} {fall4} {vdd} {fall4+edge} 0
+     {rise5} 0 {rise5+edge} {vdd} {fall5} {vdd} {fall5+edge} 0 {stop} 0)
ren   en_s  en 1k

* CMP goes on pulsing while enable is low, and the logic must hold its
* divider in reset through it
vcmp  cmp_s 0 pulse(0 {vdd} {first-cmp_rise/2} {cmp_rise} {cmp_fall} {cmp_width-(cmp_rise+cmp_fall)/2} {cycle})
rcmp  cmp_s cmp 1k

* PBIAS and PCAS come from a copy of the mirror that is held running. Its
* input draws its current through a poly resistor from a rail 1.3 V below
* VDD, as in the comparator bench, so the hold node's charge current follows
* the corners.
vbias  vdd ibias_s 1.3
xrbias mirror_in ibias_s 0 sky130_fd_pr__res_high_po W=1 L=390 mult=1 m=1
vout   mirror_out 0 {vdd/2}
xmirror vdd 0 mirror_in mirror_cas mirror_out mirror_out mirror_out mirror_out vdd 0 bt_mirror
rpbias mirror_in  pbias 1k
rpcas  mirror_cas pcas  1k

* ---------------------------------------------------------------------------
* Logic and its loads
* ---------------------------------------------------------------------------
xdut  vdd 0 en cmp pbias pcas rst run run_b clk bt_clock_logic

* CLK_OUT: a kit buffer on its own supply and 20 fF of wire, as the whole
* circuit's benches load it
vload vload 0 {vdd}
xload clk 0 0 vload vload clk_load sky130_fd_sc_hd__buf_4
cwire clk 0 20f

* RST: the ramp's reset switch, RAMP taken at ground, and the extracted
* core's wire on RST
xsw   0 rst 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
cwrst rst 0 8f

* RUN: V-to-I start-up sense, mirror and comparator clamps
xrun1 0   run 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrun2 vdd run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrun3 vdd run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrun4 vdd run vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* RUN_B: V-to-I kick, sense and amplifier clamps, mirror and comparator parks
xrunb1 vdd run_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrunb2 0   run_b 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrunb3 0   run_b 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrunb4 0   run_b 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrunb5 0   run_b 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xrunb6 0   run_b 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* wire of RUN and RUN_B in the extracted core, with their coupling
cwrun  run   0     5.9f
cwrunb run_b 0     20.1f
cwpair run   run_b 4.2f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(en)

* the last point of enable is the stop time
let times = @ven[coeffs]
let stop = times[length(times) - 2]
tran 0.1n $&stop 0 1n
wrdata clock_logic v(clk) v(en)
.endc
.end
