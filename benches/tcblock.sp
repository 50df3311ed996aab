* tcblock.sp  V-to-I current and TC device at trim codes 8 and 119
.options num_threads=1

vdd   vdd  0 {vdd}
vref  vref_s 0 {vref}
rref  vref_s vref 1k
vrun  run  0 {vdd}
vrunb run_b 0 0
* Each pin keeps a source of its own, set for each code by alter. A code
* source split into bits by B-sources changes the matrix and moved the
* ff_hot figures in their sixth digit.
vt6   t6 0 0
vt5   t5 0 0
vt4   t4 0 0
vt3   t3 0 0
vt2   t2 0 0
vt1   t1 0 0
vt0   t0 0 0

xcore   vdd 0 vref pbias itail itc isu ramp rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vr vtap vtap bt_core
vrst    rst 0 0
xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror
xcmp    vdd 0 ramp vref pbias run run_b 0 cmp bt_comparator
vramp   ramp 0 {vref/2}
.options itl1=1000 itl2=1000
* a first guess near the working point, since the extracted core at ss, 0 C
* otherwise spends minutes in gmin stepping
.nodeset v(vr)=0.49 v(vtap)=0.49 v(pbias)={vdd-0.8} v(itail)={vdd-0.25} v(itc)={vdd-0.25} v(isu)={vdd} v(pcas)={vdd-1.1}

.control
* code 8
let high = @vdd[dc]
alter vt3 dc = high
op
let i8_ua = i(vramp)*1e6
let vtc8_mv = v(xcore.vtc)*1e3
let vr8_mv = v(vr)*1e3
echo "i8_ua = $&i8_ua"
echo "vtc8_mv = $&vtc8_mv"
echo "vr8_mv = $&vr8_mv"
* code 119
alter vt6 dc = high
alter vt5 dc = high
alter vt4 dc = high
alter vt3 dc = 0
alter vt2 dc = high
alter vt1 dc = high
alter vt0 dc = high
op
let i119_ua = i(vramp)*1e6
let vtc119_mv = v(xcore.vtc)*1e3
let vr119_mv = v(vr)*1e3
echo "i119_ua = $&i119_ua"
echo "vtc119_mv = $&vtc119_mv"
echo "vr119_mv = $&vr119_mv"
.endc
.end
