* wakeup.sp  enable stepped with 1 ns edges at trim codes 0 and 127
.include $ROOT/spice/bugle_tick.spice
.param code=0
.include $ROOT/benches/stimulus.spice
* KLU, a 1 ns step ceiling and a 1 fC charge tolerance: the design note
* "Transient step and solver" gives why and their error (0.03% of frequency)
.options num_threads=1 klu chgtol=1e-15

* RAMP is held at ground before the edge, as in a real wake from sleep
vdd   vdd  0 {vdd}
ven   en_s 0 pulse(0 {vdd} 200n 1n 1n 10u 20u)
ren   en_s en 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(en)
* The slowest wake, at ss_cold, 0 C, 1.62 V and code 0, settles 1.55 us into
* the record, and 3.6 us leaves the four periods of 448 ns that set the
* settled period after it. The post script fails if a wake leaves fewer.
foreach c 0 127
  alter vcode dc = $c
  tran 0.1n 3.6u 0 1n
  wrdata wakeup_code$c v(clk) v(en)
end
.endc
.end
