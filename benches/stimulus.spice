* ---------------------------------------------------------------------------
* stimulus.spice  bench reference, trim pins, DUT and its load
* ---------------------------------------------------------------------------
* The deck sets code and drives vdd and en.

vref  vref_s 0 {vref}
rref  vref_s vref 1k

* trim code, each pin through 1 kOhm
vt6   t6s 0 {vdd*floor(code/64)}
vt5   t5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4   t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3   t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2   t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1   t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0   t0s 0 {vdd*(code-2*floor(code/2))}
rt6   t6s t6 1k
rt5   t5s t5 1k
rt4   t4s t4 1k
rt3   t3s t3 1k
rt2   t2s t2 1k
rt1   t1s t1 1k
rt0   t0s t0 1k

* oscillator, loaded by a kit buffer on its own supply and 20 fF of wire
xdut  vdd 0 vref en t6 t5 t4 t3 t2 t1 t0 clk bugle_tick
vload vload 0 {vdd}
xload clk 0 0 vload vload clk_load sky130_fd_sc_hd__buf_4
cwire clk 0 20f
