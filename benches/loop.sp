* loop.sp  V-to-I and TC bias loops broken at their OTA inputs
.param code=0
.options num_threads=1

* ---------------------------------------------------------------------------
* V-to-I with its array and mirror, each loop opened by a series source
* ---------------------------------------------------------------------------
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

xvtoi   vdd 0 vref vr vfb pbias itail itc isu vtc vtap vtfb run run_b bt_vtoi
xarray  0 vr vtc t6 t5 t4 t3 t2 t1 t0 bt_trim_array
xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror
xcmp    vdd 0 ramp vref pbias pcas run run_b cmp bt_comparator
vramp   ramp 0 {vref}
vmain   vfb  vr   dc 0 ac 0
vtcb    vtfb vtap dc 0 ac 0

.control
foreach c 0 127
  alterparam code=$c
  reset
  alter vmain ac = 1
  alter vtcb ac = 0
  ac dec 20 1k 1g
  let gain = -v(vr)/v(vfb)
  let magnitude = db(gain)
  meas ac ugf_hz when magnitude=0 fall=1
  let phase = 180 + 180*cph(gain)/pi
  meas ac pm_deg find phase at=ugf_hz
  alter vmain ac = 0
  alter vtcb ac = 1
  ac dec 20 1k 1g
  let gain = -v(vtap)/v(vtfb)
  let magnitude = db(gain)
  meas ac ugf_tc_hz when magnitude=0 fall=1
  let phase = 180 + 180*cph(gain)/pi
  meas ac pm_deg find phase at=ugf_tc_hz
end
.endc
.end
