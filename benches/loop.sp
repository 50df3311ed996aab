* loop.sp  V-to-I and TC bias loops broken at their OTA inputs
.options num_threads=1

* ---------------------------------------------------------------------------
* V-to-I with its array and mirror, each loop opened by a series source
* ---------------------------------------------------------------------------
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

xcore   vdd 0 vref pbias itail itc isu ramp rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vfb vtap vtfb bt_core
vrst    rst 0 0
xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror
xcmp    vdd 0 ramp vref pbias run run_b 0 cmp bt_comparator
vramp   ramp 0 {vref}
vmain   vfb  vr   dc 0 ac 0
vtcb    vtfb vtap dc 0 ac 0

.options itl1=1000 itl2=1000
* a first guess near the working point, since the extracted core at ss, 0 C
* otherwise spends minutes in gmin stepping
.nodeset v(vr)=0.49 v(vtap)=0.49 v(pbias)={vdd-0.8} v(itail)={vdd-0.25} v(itc)={vdd-0.25} v(isu)={vdd} v(pcas)={vdd-1.1}

.control
foreach c 0 127
  * trim pins
  let high = @vdd[dc]
  alter vt6 dc = high*floor($c/64)
  alter vt5 dc = high*(floor($c/32) - 2*floor($c/64))
  alter vt4 dc = high*(floor($c/16) - 2*floor($c/32))
  alter vt3 dc = high*(floor($c/8) - 2*floor($c/16))
  alter vt2 dc = high*(floor($c/4) - 2*floor($c/8))
  alter vt1 dc = high*(floor($c/2) - 2*floor($c/4))
  alter vt0 dc = high*($c - 2*floor($c/2))

  * Each figure is set to -1 before its meas, so a failed meas leaves a
  * value that no row passes and the check below prints an error line.

  * main loop
  alter vmain ac = 1
  alter vtcb ac = 0
  ac dec 20 1k 1g
  let gain = -v(vr)/v(vfb)
  let magnitude = db(gain)
  let phase = 180 + 180*cph(gain)/pi
  let ugf_main_hz = -1
  let pm_main_deg = -1
  meas ac ugf_main_hz when magnitude=0 fall=1
  meas ac pm_main_deg find phase at=ugf_main_hz
  if ugf_main_hz < 0 | pm_main_deg = -1
    echo "Error: main loop measure failed at code $c"
  end
  set main = $curplot

  * TC bias loop
  alter vmain ac = 0
  alter vtcb ac = 1
  ac dec 20 1k 1g
  let gain = -v(vtap)/v(vtfb)
  let magnitude = db(gain)
  let phase = 180 + 180*cph(gain)/pi
  let ugf_tc_hz = -1
  let pm_tc_deg = -1
  meas ac ugf_tc_hz when magnitude=0 fall=1
  meas ac pm_tc_deg find phase at=ugf_tc_hz
  if ugf_tc_hz < 0 | pm_tc_deg = -1
    echo "Error: TC loop measure failed at code $c"
  end

  * lower margin of the two
  let pm_deg = {$main}.pm_main_deg
  if pm_tc_deg < pm_deg
    let pm_deg = pm_tc_deg
  end
  print pm_deg
end
.endc
.end
