* core.sp  output current of the core alone at all 128 trim codes
.options num_threads=1

* ---------------------------------------------------------------------------
* Supply, reference and controls
* ---------------------------------------------------------------------------
vdd   vdd     0 {vdd}
vref  vref_s  0 {vref}
rref  vref_s  vref  1k
vrun  run_s   0 {vdd}
rrun  run_s   run   1k
vrunb run_b_s 0 0
rrunb run_b_s run_b 1k
vrst  rst_s   0 0
rrst  rst_s   rst   1k
vramp ramp_s  0 {vref/2}
rramp ramp_s  ramp  1k

* ---------------------------------------------------------------------------
* Trim code
* ---------------------------------------------------------------------------
* the code is swept as a voltage and split into bits, each through 1 kOhm
vcode code 0 0
bt6   t6s 0 v = {vdd} * floor(v(code)/64 + 1e-6)
bt5   t5s 0 v = {vdd} * (floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bt4   t4s 0 v = {vdd} * (floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bt3   t3s 0 v = {vdd} * (floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bt2   t2s 0 v = {vdd} * (floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bt1   t1s 0 v = {vdd} * (floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bt0   t0s 0 v = {vdd} * (floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
rt6   t6s t6 1k
rt5   t5s t5 1k
rt4   t4s t4 1k
rt3   t3s t3 1k
rt2   t2s t2 1k
rt1   t1s t1 1k
rt0   t0s t0 1k

* ---------------------------------------------------------------------------
* Bias currents
* ---------------------------------------------------------------------------
* PMOS copies of a diode set by a resistor, units as in the mirror: four in
* the reference (about 5 uA at tt), two for ITAIL, one each for ITC and ISU
rbias pbias 0 250k
xmr1  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmr2  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmr3  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmr4  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmt1  itail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmt2  itail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmtc  itc   pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1
xmsu  isu   pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1 m=1

* ---------------------------------------------------------------------------
* Core, output into the mirror input's usual voltage
* ---------------------------------------------------------------------------
* the whole circuit at tt holds the mirror input 0.63 V (code 0) to 0.71 V
* (code 127) under VDD
vout  iout 0 {vdd - 0.7}
xcore vdd 0 vref iout itail itc isu ramp rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vr vtap vtap bt_core

.control
dc vcode 0 127 1
let current = -i(vout)
let step = current[1,127] - current[0,126]
let lsb = (current[127] - current[0]) / 127
let min_step_lsb = vecmin(step) / lsb
let i0_ua = current[0] * 1e6
let i127_ua = current[127] * 1e6
echo "min_step_lsb = $&min_step_lsb"
echo "i0_ua = $&i0_ua"
echo "i127_ua = $&i127_ua"
.endc
.end
