* ---------------------------------------------------------------------------
* stimulus.spice  bench reference, trim pins, DUT and its load
* ---------------------------------------------------------------------------
* The deck sets code and drives vdd and en.

vref  vref_s 0 {vref}
rref  vref_s vref 1k

* trim code: vcode holds the code as a voltage and vtrim the pins' high level,
* and each pin follows its bit of the code; a deck steps the code with
* "alter vcode dc = N", since alterparam and reset rebuild the circuit as a
* new start does
vcode code    0 {code}
vtrim trim_hi 0 {vdd}
bt6   t6s 0 v = v(trim_hi) * floor(v(code)/64 + 1e-6)
bt5   t5s 0 v = v(trim_hi) * (floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
bt4   t4s 0 v = v(trim_hi) * (floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
bt3   t3s 0 v = v(trim_hi) * (floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
bt2   t2s 0 v = v(trim_hi) * (floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
bt1   t1s 0 v = v(trim_hi) * (floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
bt0   t0s 0 v = v(trim_hi) * (floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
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
