* osc.sp  free-running oscillator at trim codes 0 and 127
.include $ROOT/spice/bugle_tick.spice
.param code=0
.include $ROOT/benches/stimulus.spice
* KLU, a 1 ns step ceiling and a 1 fC charge tolerance: the design note
* "Transient step and solver" gives why and their error (0.03% of frequency)
.options num_threads=1 klu chgtol=1e-15

vdd   vdd  0 {vdd}
ven   en_s 0 pulse(0 {vdd} 20n 1n 1n 10u 20u)
ren   en_s en 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(xdut.ramp) v(xdut.rst)
* 2.4 us holds two whole periods after the two that the post script skips at
* code 0, ss_cold, 0 C, 1.62 V, the slowest clock. At tt and ss_cold, 0 C,
* 1.62 V, no frequency moved by more than 0.004% against a 3.2 us record.
foreach c 0 127
  alter vcode dc = $c
  tran 0.1n 2.4u 0 1n
  wrdata osc_code$c v(clk) v(xdut.ramp) v(xdut.rst)
end
.endc
.end
