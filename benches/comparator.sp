* comparator.sp  comparator alone in both phases: trip, delay, ramp load
.options num_threads=1

* ---------------------------------------------------------------------------
* Supplies, reference and run
* ---------------------------------------------------------------------------
vdd   vdd    0 {vdd}
vddc  vddc   0 {vdd}
vref  vref_s 0 {vref}
rref  vref_s inm 1k
vrun  run_s  0 {vdd}
rrun  run_s  run 1k
vrunb runb_s 0 0
rrunb runb_s run_b 1k
vph   ph_s   0 pwl(0 0 1 0)
rph   ph_s   ph 1k

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The mirror input draws its current through a poly resistor to a bench rail
* 1.3 V below VDD. The current then does not follow VDD, and it follows the
* resistor and threshold corners as I = VREF/R does in the oscillator
* (5.0 uA at tt, 3.8 uA at ss_cold, 6.6 uA at ff_hot).
vbias  vdd ibias_s 1.3
xrbias pbias ibias_s 0 sky130_fd_pr__res_high_po W=1 L=390 mult=1 m=1
vout   iout 0 {vdd/2}
xmirror vdd 0 pbias pcas iout iout iout iout run run_b bt_mirror

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------
vinp  inp_s 0 pwl(0 0.5 1 0.5)
rinp  inp_s inp 1k
xcmp  vddc 0 inp inm pbias run run_b ph cmp bt_comparator
xdump cmp 0 0 vdd vdd dump_n sky130_fd_sc_hd__inv_1
xrst  cmp 0 0 0 0 vdd vdd rst sky130_fd_sc_hd__or3_4
cwire cmp 0 5f

.control
set wr_singlescale
save v(cmp) v(inp) v(inp_s) v(inm) v(vdd) i(vinp) i(vddc) i(vbias)

* ---------------------------------------------------------------------------
* Headroom with RAMP at the threshold
* ---------------------------------------------------------------------------
op
let margin_pair_p_mv = 1000*(abs(@m.xcmp.xminp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_pair_m_mv = 1000*(abs(@m.xcmp.xminm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xminm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_tail_mv = 1000*(abs(@m.xcmp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let bias_ua = -i(vbias)*1e6
echo "margin_pair_p_mv = $&margin_pair_p_mv"
echo "margin_pair_m_mv = $&margin_pair_m_mv"
echo "margin_tail_mv = $&margin_tail_mv"
echo "bias_ua = $&bias_ua"

* ---------------------------------------------------------------------------
* Trip points from slow sweeps of RAMP
* ---------------------------------------------------------------------------
* The trip points of the two phases are both read at INP. Their mean is what
* stays in the period, and half their difference is what moves the duty.
dc vinp 0.35 0.65 0.1m
meas dc trip when v(cmp)=0.5*v(vdd)
let trip_mv = trip*1000
echo "trip_mv = $&trip_mv"
set trip_phase0 = "$&trip_mv"
let supply_v = v(vdd)[0]
set supply = "$&supply_v"

alter vph pwl = [ 0 $supply 1 $supply ]
dc vinp 0.35 0.65 0.1m
meas dc trip_ph1 when v(cmp)=0.5*v(vdd)
let trip_ph1_mv = trip_ph1*1000
let trip_mean_mv = ($trip_phase0 + trip_ph1_mv)/2
let offset_half_mv = ($trip_phase0 - trip_ph1_mv)/2
echo "trip_ph1_mv = $&trip_ph1_mv"
echo "trip_mean_mv = $&trip_mean_mv"
echo "offset_half_mv = $&offset_half_mv"

* ---------------------------------------------------------------------------
* Ramp load, delay and supply current
* ---------------------------------------------------------------------------
* RAMP rises at 4 V/us from ground to 0.64 V, is reset in 2 ns, rests 10 ns
* (the dead time of the oscillator) and rises once more. PH changes in the
* middle of the reset, as the divider does a flip-flop delay after RST, so
* the second ramp follows a swap. Every figure comes from the second ramp,
* but for the dip of INM and the highest CMP between the swap and that ramp.
* The ramp ends 140 mV above VREF, so that a sample whose offset is a few
* sigma still trips before the reset, and the current is averaged over
* the same 147 ns from the end of the first reset as with a shorter ramp.
alter vinp pwl = [ 0 0 300n 0 460n 0.64 462n 0 472n 0 632n 0.64 634n 0 750n 0 ]
alter vph pwl = [ 0 $supply 460.95n $supply 461.05n 0 ]
tran 0.05n 750n 0 0.1n
meas tran t_start when v(inp_s)=1m rise=1 td=465n
meas tran t_end when v(inp)=v(inm) rise=1 td=465n
meas tran t_out when v(cmp)=0.5*v(vdd) rise=1 td=465n
meas tran charge integ i(vinp) from=t_start to=t_end
meas tran idd avg i(vddc) from=462n to=609n
meas tran vref_rest avg v(inm) from=450n to=460n
meas tran vref_low min v(inm) from=460n to=472n
meas tran cmp_swap max v(cmp) from=461.5n to=472n
let ramp_load_na = -charge/(t_end-t_start)*1e9
let delay_ns = (t_out-t_end)*1e9
let idd_ua = -idd*1e6
let vref_dip_mv = (vref_rest-vref_low)*1000
let cmp_swap_mv = cmp_swap*1000
echo "ramp_load_na = $&ramp_load_na"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "vref_dip_mv = $&vref_dip_mv"
echo "cmp_swap_mv = $&cmp_swap_mv"

* In phase 1 the pair's own output falls at the trip and the XOR turns it
* into the rising edge of CMP.
alter vph pwl = [ 0 0 460.95n 0 461.05n $supply ]
tran 0.05n 750n 0 0.1n
meas tran t_start_ph1 when v(inp_s)=1m rise=1 td=465n
meas tran t_end_ph1 when v(inp)=v(inm) rise=1 td=465n
meas tran t_out_ph1 when v(cmp)=0.5*v(vdd) rise=1 td=465n
meas tran charge_ph1 integ i(vinp) from=t_start_ph1 to=t_end_ph1
meas tran idd_ph1 avg i(vddc) from=462n to=609n
meas tran vref_rest_ph1 avg v(inm) from=450n to=460n
meas tran vref_low_ph1 min v(inm) from=460n to=472n
meas tran cmp_swap_ph1 max v(cmp) from=461.5n to=472n
let ramp_load_ph1_na = -charge_ph1/(t_end_ph1-t_start_ph1)*1e9
let delay_ph1_ns = (t_out_ph1-t_end_ph1)*1e9
let idd_ph1_ua = -idd_ph1*1e6
let vref_dip_ph1_mv = (vref_rest_ph1-vref_low_ph1)*1000
let cmp_swap_ph1_mv = cmp_swap_ph1*1000
echo "ramp_load_ph1_na = $&ramp_load_ph1_na"
echo "delay_ph1_ns = $&delay_ph1_ns"
echo "idd_ph1_ua = $&idd_ph1_ua"
echo "vref_dip_ph1_mv = $&vref_dip_ph1_mv"
echo "cmp_swap_ph1_mv = $&cmp_swap_ph1_mv"

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* The bench current stops with RUN, as the V-to-I converter's does.
alter vinp pwl = [ 0 0.5 1 0.5 ]
alter vph pwl = [ 0 0 1 0 ]
alter vbias dc = 0
alter vrun dc = 0
alter vrunb dc = $supply
op
let powerdown_na = -i(vddc)*1e9
let out_powerdown_mv = v(cmp)*1000
echo "powerdown_na = $&powerdown_na"
echo "out_powerdown_mv = $&out_powerdown_mv"
.endc
.end
