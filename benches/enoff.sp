* enoff.sp  enable falling at five phases of CLK_OUT
.include $ROOT/spice/bugle_tick.spice
.param code=74
.include $ROOT/benches/stimulus.spice
* KLU, a 1 ns step ceiling and a 1 fC charge tolerance: the design note
* "Transient step and solver" gives why and their error (0.03% of frequency)
.options num_threads=1 klu chgtol=1e-15

* ---------------------------------------------------------------------------
* Enable, a conditioning wake and five judged ones
* ---------------------------------------------------------------------------
* Each judged wake plans its own fall: once the wake has run for settle, the
* next CLK_OUT rise sets a latch, and the latch's edge, delayed by 0.1, 0.3,
* 0.5, 0.7 or 0.9 of the period through an ideal line, ends enable. The first
* rise after enable can come earlier in one wake than in another (design
* note "Enable falls off their planned phase"), so no fall is planned from
* another wake.
*
* A wake from the operating point at time zero runs about 6 ns ahead of the
* later ones, so the first wake only conditions the circuit. Its own fall is
* still judged for the last pulse. The first transient holds that wake open
* (hold) and measures the period in it, with every latch unarmed by the
* default settle. alterparam then sets the period, a hold of 1 us and a
* settle of 0.8 us for the second.
*
* A settle of 0.8 us arms each latch after the second CLK_OUT rise of its
* wake at the slowest corner (0.69 us after enable at ss_cold, 0 C, 1.62 V),
* so the judged pulse is the third or a later one, whose width has settled
* within 0.01% and the period before it within 0.05%. The first pulse is
* short and the second 0.03% to 0.08% long, so the median high time stays a
* settled one.
.param period = 250n
.param settle = 3u
.param hold   = 3u
.param low    = 0.4u
.param rise0  = 0.1u
.param fall0  = {rise0 + hold}
.param rise1  = {fall0 + low}
.param arm1   = {rise1 + settle}
.param end1   = {arm1 + 2*period}
.param rise2  = {end1 + low}
.param arm2   = {rise2 + settle}
.param end2   = {arm2 + 2*period}
.param rise3  = {end2 + low}
.param arm3   = {rise3 + settle}
.param end3   = {arm3 + 2*period}
.param rise4  = {end3 + low}
.param arm4   = {rise4 + settle}
.param end4   = {arm4 + 2*period}
.param rise5  = {end4 + low}
.param arm5   = {rise5 + settle}
.param end5   = {arm5 + 2*period}
.param stop   = {end5 + low}

vdd   vdd  0 {vdd}

* windows of enable, 1 while a wake may run
vw0   w0 0 pwl(0 0 {rise0} 0 {rise0+1n} 1 {fall0} 1 {fall0+1n} 0)
vw1   w1 0 pwl(0 0 {rise1} 0 {rise1+1n} 1 {end1} 1 {end1+1n} 0)
vw2   w2 0 pwl(0 0 {rise2} 0 {rise2+1n} 1 {end2} 1 {end2+1n} 0)
vw3   w3 0 pwl(0 0 {rise3} 0 {rise3+1n} 1 {end3} 1 {end3+1n} 0)
vw4   w4 0 pwl(0 0 {rise4} 0 {rise4+1n} 1 {end4} 1 {end4+1n} 0)
vw5   w5 0 pwl(0 0 {rise5} 0 {rise5+1n} 1 {end5} 1 {end5+1n} 0 {stop} 0)

* arming steps, 1 from settle after each rise of enable
va1   a1 0 pwl(0 0 {arm1} 0 {arm1+1n} 1)
va2   a2 0 pwl(0 0 {arm2} 0 {arm2+1n} 1)
va3   a3 0 pwl(0 0 {arm3} 0 {arm3+1n} 1)
va4   a4 0 pwl(0 0 {arm4} 0 {arm4+1n} 1)
va5   a5 0 pwl(0 0 {arm5} 0 {arm5+1n} 1)

* one latch pair and delay for each judged fall: p sets while CLK_OUT is low
* once armed, so that q sets at the next rise and not inside a high pulse
* that the arming step fell in; each charges at 1 V/ns and holds at 1.2 V
.subckt enoff_fall arm clk q_late vdd=1.8 delay=25n
bp    0 p  i = {1m}*u(v(arm)-0.5)*u({vdd/2}-v(clk))*u(1.2-v(p))
cp    p 0 1p
rp    p 0 1g
bq    0 q  i = {1m}*u(v(p)-0.6)*u(v(clk)-{vdd/2})*u(1.2-v(q))
cq    q 0 1p
rq    q 0 1g
eq    qb 0 q 0 1
rs    qb qs 50
tline qs 0 q_late 0 z0=50 td={delay}
rl    q_late 0 50
.ends enoff_fall
xf1   a1 clk d1 enoff_fall vdd={vdd} delay={0.1*period}
xf2   a2 clk d2 enoff_fall vdd={vdd} delay={0.3*period}
xf3   a3 clk d3 enoff_fall vdd={vdd} delay={0.5*period}
xf4   a4 clk d4 enoff_fall vdd={vdd} delay={0.7*period}
xf5   a5 clk d5 enoff_fall vdd={vdd} delay={0.9*period}

* the line halves the latch's 1.2 V, so 0.5 V at its far end ends enable
ben   en_s 0 v = {vdd}*(v(w0)
+       + v(w1)*(1 - min(max(2*v(d1), 0), 1))
+       + v(w2)*(1 - min(max(2*v(d2), 0), 1))
+       + v(w3)*(1 - min(max(2*v(d3), 0), 1))
+       + v(w4)*(1 - min(max(2*v(d4), 0), 1))
+       + v(w5)*(1 - min(max(2*v(d5), 0), 1)))
ren   en_s en 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(en) v(vdd)

* period of the conditioning wake, 1 us after enable
* the record holds three rises after 1.1 us for periods up to 0.4 us
tran 0.1n 2.3u 0 1n
let clk_share = v(clk)/v(vdd)
meas tran probe_rise1 when clk_share=0.5 rise=1 from=1.1u
meas tran probe_rise3 when clk_share=0.5 rise=3 from=1.1u
let period = (probe_rise3 - probe_rise1)/2
alterparam period = $&period
alterparam hold = 1u
alterparam settle = 0.8u
reset

* conditioning wake and five judged wakes
* the last point of the last window is the stop time
let times = @vw5[coeffs]
let stop = times[length(times) - 2]
tran 0.1n $&stop 0 1n
wrdata enoff v(clk) v(en)
.endc
.end
