* enoff.sp  enable falling at five phases of CLK_OUT
.include $ROOT/spice/bt_core.spice
.include $ROOT/spice/bugle_tick.spice
.param code=74
.include $ROOT/benches/stimulus.spice
.options num_threads=1

* Each wake starts from reset, so the phase at which enable falls is set by
* the high time alone; it grows by 50 ns (a fifth of a period) each round.
vdd   vdd  0 {vdd}
ven   en_s 0 pwl(0 0
+ 0.100u 0 0.101u {vdd} 1.100u {vdd} 1.101u 0
+ 1.500u 0 1.501u {vdd} 2.550u {vdd} 2.551u 0
+ 2.950u 0 2.951u {vdd} 4.050u {vdd} 4.051u 0
+ 4.450u 0 4.451u {vdd} 5.600u {vdd} 5.601u 0
+ 6.000u 0 6.001u {vdd} 7.200u {vdd} 7.201u 0)
ren   en_s en 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(en)
tran 0.1n 7.6u 0 0.25n
wrdata enoff v(clk) v(en)
.endc
.end
