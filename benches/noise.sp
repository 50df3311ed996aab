* noise.sp  current and comparator noise for a cycle-jitter estimate
.param code=64
.options num_threads=1

vdd   vdd  0 {vdd}
vref  vref_s 0 {vref}
rref  vref_s vref 1k
vrun  run  0 {vdd}
vrunb run_b 0 0
vt6   t6 0 {vdd*floor(code/64)}
vt5   t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4   t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3   t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2   t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vdd*(code-2*floor(code/2))}

* the core's own ramp capacitor is parked, so only the sense resistor loads the mirror
xcore   vdd 0 vref pbias itail itc isu rampc rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vr vtap vtap bt_core
vrst    rst 0 0
vrampc  rampc 0 0
xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror

* ramp current into a noiseless 10 kOhm sense resistor
rsense  ramp ramp_s 10k noisy=0
vsense  ramp_s 0 dc {vref/2} ac 1

* comparator balanced at its threshold, input noise referred to INP
xcmp    vdd 0 inp vref pbias run run_b 0 cmp bt_comparator
vinp    inp 0 dc {vref} ac 1

.options itl1=1000 itl2=1000
* a first guess near the working point, since the extracted core at ss, 0 C
* otherwise spends minutes in gmin stepping
.nodeset v(vr)=0.49 v(vtap)=0.49 v(pbias)={vdd-0.8} v(itail)={vdd-0.25} v(itc)={vdd-0.25} v(isu)={vdd} v(pcas)={vdd-1.1}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let current_ua = i(vsense)*1e6
echo "ramp_current_ua = $&current_ua"
wrdata noise_bias current_ua
noise v(ramp) vsense dec 20 1k 1g
setplot noise1
wrdata noise_current onoise_spectrum
noise v(xcmp.db) vinp dec 20 1k 1g
setplot noise3
wrdata noise_comparator inoise_spectrum
.endc
.end
