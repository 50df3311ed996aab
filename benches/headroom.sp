* headroom.sp  V_DS - V_DSAT of the pairs, tails and mirror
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

* RAMP held at the threshold, the top of its swing, and the comparator balanced
xcore   vdd 0 vref pbias itail itc isu ramp rst run run_b t6 t5 t4 t3 t2 t1 t0 vr vr vtap vtap bt_core
vrst    rst 0 0
xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror
xcmp    vdd 0 ramp vref pbias run run_b 0 cmp bt_comparator
vramp   ramp 0 {vref}
.options itl1=1000 itl2=1000
* a first guess near the working point, since the extracted core at ss, 0 C
* otherwise spends minutes in gmin stepping
.nodeset v(vr)=0.49 v(vtap)=0.49 v(pbias)={vdd-0.8} v(itail)={vdd-0.25} v(itc)={vdd-0.25} v(isu)={vdd} v(pcas)={vdd-1.1}

.control
set width=1000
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
  op
  let m4 = abs(@m.xcmp.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m5 = abs(@m.xcmp.xminm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xminm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m6 = abs(@m.xmirror.xmmi1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m7 = abs(@m.xmirror.xmci1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmci1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m8 = abs(@m.xmirror.xmmr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m9 = abs(@m.xmirror.xmcr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmcr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m10 = abs(@m.xmirror.xmmt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m11 = abs(@m.xmirror.xmmtc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m12 = abs(@m.xcmp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = m4
  if m5 < worst
    let worst = m5
  end
  if m6 < worst
    let worst = m6
  end
  if m7 < worst
    let worst = m7
  end
  if m8 < worst
    let worst = m8
  end
  if m9 < worst
    let worst = m9
  end
  if m10 < worst
    let worst = m10
  end
  if m11 < worst
    let worst = m11
  end
  if m12 < worst
    let worst = m12
  end
  let m4_mv = m4*1000
  echo "margin_xcmp_xminp_mv = $&m4_mv"
  let m5_mv = m5*1000
  echo "margin_xcmp_xminm_mv = $&m5_mv"
  let m6_mv = m6*1000
  echo "margin_xmirror_xmmi1_mv = $&m6_mv"
  let m7_mv = m7*1000
  echo "margin_xmirror_xmci1_mv = $&m7_mv"
  let m8_mv = m8*1000
  echo "margin_xmirror_xmmr1_mv = $&m8_mv"
  let m9_mv = m9*1000
  echo "margin_xmirror_xmcr1_mv = $&m9_mv"
  let m10_mv = m10*1000
  echo "margin_xmirror_xmmt1_mv = $&m10_mv"
  let m11_mv = m11*1000
  echo "margin_xmirror_xmmtc_mv = $&m11_mv"
  let m12_mv = m12*1000
  echo "margin_xcmp_xmtail1_mv = $&m12_mv"
  let margin_blocks_mv = worst*1000
  echo "margin_blocks_mv = $&margin_blocks_mv"
  * core devices are renumbered once drawn, so the post script finds them by net
  echo "headroom_code = $c"
  show m : vds vdsat vgs vth
end
.endc
.end
