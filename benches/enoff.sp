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
* CLK_OUT rises at the same delays after every enable edge that follows an
* earlier wake. Enable falls one anchor after it rose, which lands on a
* settled rise, plus 0.1, 0.3, 0.5, 0.7 and 0.9 of the period. The first
* transient measures anchor and period at the corner and alterparam sets
* them for the second. The defaults hold enable high through the first.
*
* A wake from the operating point at time zero runs about 6 ns ahead of the
* later ones, so a first wake of 1.2 us only conditions the circuit. Its own
* fall is still judged for the last pulse.
.param anchor = 3u
.param period = 250n
.param low    = 0.4u
.param rise0  = 0.1u
.param fall0  = 1.3u
.param rise1  = 1.7u
.param fall1  = {rise1 + anchor + 0.1*period}
.param rise2  = {fall1 + low}
.param fall2  = {rise2 + anchor + 0.3*period}
.param rise3  = {fall2 + low}
.param fall3  = {rise3 + anchor + 0.5*period}
.param rise4  = {fall3 + low}
.param fall4  = {rise4 + anchor + 0.7*period}
.param rise5  = {fall4 + low}
.param fall5  = {rise5 + anchor + 0.9*period}
.param stop   = {fall5 + low}

vdd   vdd  0 {vdd}
ven   en_s 0 pwl(0 0
+ {rise0} 0 {rise0+1n} {vdd} {fall0} {vdd} {fall0+1n} 0
+ {rise1} 0 {rise1+1n} {vdd} {fall1} {vdd} {fall1+1n} 0
+ {rise2} 0 {rise2+1n} {vdd} {fall2} {vdd} {fall2+1n} 0
+ {rise3} 0 {rise3+1n} {vdd} {fall3} {vdd} {fall3+1n} 0
+ {rise4} 0 {rise4+1n} {vdd} {fall4} {vdd} {fall4+1n} 0
+ {rise5} 0 {rise5+1n} {vdd} {fall5} {vdd} {fall5+1n} 0
+ {stop} 0)
ren   en_s en 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(en) v(vdd)

* anchor and period from the second wake, which starts at rise1
tran 0.1n 3.9u 0 1n
let clk_share = v(clk)/v(vdd)
meas tran probe_rise1 when clk_share=0.5 rise=1 from=2.7u
meas tran probe_rise3 when clk_share=0.5 rise=3 from=2.7u
let anchor = probe_rise1 - 1.7u
let period = (probe_rise3 - probe_rise1)/2
alterparam anchor = $&anchor
alterparam period = $&period
reset

* conditioning wake and five judged wakes
let times = @ven[coeffs]
let stop = times[length(times) - 2]
tran 0.1n $&stop 0 1n
wrdata enoff v(clk) v(en)
.endc
.end
