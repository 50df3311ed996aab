* supply.sp  average supply current, enabled, trim code 127
.include $ROOT/spice/bugle_tick.spice
.param code=127
.include $ROOT/benches/stimulus.spice
* KLU, a 1 ns step ceiling and a 1 fC charge tolerance: the design note
* "Transient step and solver" gives why and their error (0.03% of frequency)
.options num_threads=1 klu chgtol=1e-15

vdd   vdd  0 {vdd}
ven   en_s 0 pulse(0 {vdd} 20n 1n 1n 10u 20u)
ren   en_s en 1k

.control
save i(vdd) v(clk)
tran 0.1n 3.2u 0 1n
meas tran idd avg i(vdd) from=1.2u to=3.2u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
