* headroom.sp  V_DS - V_DSAT of the pairs, tails and mirror
.param code=127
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

* RAMP held at the threshold, the top of its swing, and the comparator balanced
xvtoi   vdd 0 vref vr vr pbias itail itc isu vtc vtap vtap run run_b bt_vtoi
xarray  0 vr vtc t6 t5 t4 t3 t2 t1 t0 bt_trim_array
xmirror vdd 0 pbias pcas ramp itail itc isu run run_b bt_mirror
xcmp    vdd 0 ramp vref pbias pcas run run_b cmp bt_comparator
vramp   ramp 0 {vref}

.control
foreach c 0 127
  alterparam code=$c
  reset
  op
  let m0 = abs(@m.xvtoi.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  let m1 = abs(@m.xvtoi.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  let m2 = abs(@m.xvtoi.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
  let m3 = abs(@m.xvtoi.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
  let m4 = abs(@m.xcmp.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m5 = abs(@m.xcmp.xminm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xminm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m6 = abs(@m.xmirror.xmmi1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m7 = abs(@m.xmirror.xmci1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmci1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m8 = abs(@m.xmirror.xmmr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m9 = abs(@m.xmirror.xmcr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmcr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m10 = abs(@m.xmirror.xmmt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m11 = abs(@m.xmirror.xmmtc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmirror.xmmtc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m12 = abs(@m.xcmp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m13 = abs(@m.xcmp.xmtailc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xmtailc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let worst = m0
  if m1 < worst
    let worst = m1
  end
  if m2 < worst
    let worst = m2
  end
  if m3 < worst
    let worst = m3
  end
  if m4 < worst
    let worst = m4
  end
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
  if m13 < worst
    let worst = m13
  end
  let m0_mv = m0*1000
  echo "margin_xvtoi_xmp1_mv = $&m0_mv"
  let m1_mv = m1*1000
  echo "margin_xvtoi_xmp2_mv = $&m1_mv"
  let m2_mv = m2*1000
  echo "margin_xvtoi_xmp3_mv = $&m2_mv"
  let m3_mv = m3*1000
  echo "margin_xvtoi_xmp4_mv = $&m3_mv"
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
  let m13_mv = m13*1000
  echo "margin_xcmp_xmtailc1_mv = $&m13_mv"
  let margin_mv = worst*1000
  echo "margin_mv = $&margin_mv"
end
.endc
.end
