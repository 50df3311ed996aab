* osc.sp  free-running oscillator at trim codes 0, 64 and 127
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
foreach c 0 64 127
  alterparam code=$c
  reset
  tran 0.1n 3.2u 0 1n
  wrdata osc_code$c v(clk) v(xdut.ramp) v(xdut.rst)
end
.endc
.end
