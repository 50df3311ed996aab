* array.sp  V-to-I current at all 128 trim codes
.param code=0
.options num_threads=1

vdd   vdd  0 {vdd}
vref  vref_s 0 {vref}
rref  vref_s vref 1k
vrun  run  0 {vdd}
vrunb run_b 0 0
* the code is swept as a voltage and split into bits by the bench
vcode code 0 0
bt6   t6 0 v = {vdd} * floor(v(code)/64 + 1e-6)
bt5   t5 0 v = {vdd} * (floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bt4   t4 0 v = {vdd} * (floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bt3   t3 0 v = {vdd} * (floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bt2   t2 0 v = {vdd} * (floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bt1   t1 0 v = {vdd} * (floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bt0   t0 0 v = {vdd} * (floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))

xcore   vdd 0 vref pbias itail itc isu ramp rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vr vtap vtap bt_core
vrst    rst 0 0
xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror
xcmp    vdd 0 ramp vref pbias run run_b 0 cmp bt_comparator
vramp   ramp 0 {vref/2}

* Six bits can flip between adjacent codes, and with the default limit a
* point that fails to converge keeps a stale current and shows a false step.
.options itl1=1000 itl2=1000
* a first guess near the working point, since the extracted core at ss, 0 C
* otherwise spends minutes in gmin stepping
.nodeset v(vr)=0.49 v(vtap)=0.49 v(pbias)={vdd-0.8} v(itail)={vdd-0.25} v(itc)={vdd-0.25} v(isu)={vdd} v(pcas)={vdd-1.1}

.control
dc vcode 0 127 1
let current = i(vramp)
let step = current[1,127] - current[0,126]
let lsb = (current[127] - current[0]) / 127
let min_step_lsb = vecmin(step) / lsb
let max_step_lsb = vecmax(step) / lsb
let i0_ua = current[0] * 1e6
let i127_ua = current[127] * 1e6
let r8_over_r74 = current[74] / current[8]
let r119_over_r74 = current[74] / current[119]
echo "min_step_lsb = $&min_step_lsb"
echo "max_step_lsb = $&max_step_lsb"
echo "i0_ua = $&i0_ua"
echo "i127_ua = $&i127_ua"
echo "r8_over_r74 = $&r8_over_r74"
echo "r119_over_r74 = $&r119_over_r74"
.endc
.end
