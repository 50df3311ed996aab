* startup.sp  supply ramped in 10 us with enable tied high
.include $ROOT/spice/bugle_tick.spice
.param code=64
.include $ROOT/benches/stimulus.spice
* KLU, a 1 ns step ceiling and a 1 fC charge tolerance: the design note
* "Transient step and solver" gives why and their error (0.03% of frequency)
.options num_threads=1 klu chgtol=1e-15

* every node starts at 0 V but RAMP, which starts above the threshold as if the
* start-up current had charged it before the comparator could work
vdd   vdd  0 pwl(0 0 10u {vdd})
ren   vdd  en 1k
.ic v(xdut.ramp)=0.8

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(xdut.vr) v(vdd)
* The clock settles at most 0.56 us after the ramp (ss_cold, 85 C, 1.98 V),
* and 12.5 us leaves five periods of 332 ns after it for the settled period.
* The post script fails if fewer than four follow.
tran 0.1n 12.5u 0 1n uic
wrdata startup.txt v(clk) v(xdut.vr) v(vdd)
.endc
.end
