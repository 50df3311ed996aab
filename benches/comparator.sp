* comparator.sp  comparator alone: trip point, delay, ramp load, headroom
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
vph   ph_s   0 0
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
* Trip point from a slow sweep of RAMP
* ---------------------------------------------------------------------------
dc vinp 0.35 0.65 0.1m
meas dc trip when v(cmp)=0.5*v(vdd)
let trip_mv = trip*1000
echo "trip_mv = $&trip_mv"
let supply = v(vdd)[0]
alter vph dc = $&supply
dc vinp 0.35 0.65 0.1m
meas dc trip_ph1 when v(cmp)=0.5*v(vdd)
let trip_ph1_mv = trip_ph1*1000
echo "trip_ph1_mv = $&trip_ph1_mv"
alter vph dc = 0

* ---------------------------------------------------------------------------
* Ramp load, delay and supply current
* ---------------------------------------------------------------------------
* RAMP rises at 4 V/us from ground to 0.54 V, is reset in 2 ns, rests 10 ns
* (the dead time of the oscillator) and rises once more. Every figure of the
* transient comes from the second ramp.
alter vinp pwl = [ 0 0 300n 0 435n 0.54 437n 0 447n 0 582n 0.54 584n 0 700n 0 ]
tran 0.05n 700n 0 0.1n
meas tran t_start when v(inp_s)=1m rise=2
meas tran t_end when v(inp)=v(inm) rise=2
meas tran t_out when v(cmp)=0.5*v(vdd) rise=2
meas tran charge integ i(vinp) from=t_start to=t_end
meas tran idd avg i(vddc) from=437n to=584n
let ramp_load_na = -charge/(t_end-t_start)*1e9
let delay_ns = (t_out-t_end)*1e9
let idd_ua = -idd*1e6
echo "ramp_load_na = $&ramp_load_na"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
let supply = v(vdd)[0]

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* The bench current stops with RUN, as the V-to-I converter's does.
alter vinp pwl = [ 0 0.5 1 0.5 ]
alter vbias dc = 0
alter vrun dc = 0
alter vrunb dc = $&supply
op
let powerdown_na = -i(vddc)*1e9
let out_powerdown_mv = v(cmp)*1000
echo "powerdown_na = $&powerdown_na"
echo "out_powerdown_mv = $&out_powerdown_mv"
.endc
.end
