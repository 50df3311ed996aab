* powerdown.sp  supply current with enable low
.include $ROOT/spice/bugle_tick.spice
.param code=64
.include $ROOT/benches/stimulus.spice
.options num_threads=1

* enable is low throughout; a transient, because a failed operating point would
* leave the latches undecided
vdd   vdd  0 {vdd}
ren   0    en 1k

.control
save i(vdd)
tran 1n 2u 0 10n
meas tran idd avg i(vdd) from=1u to=2u
let ipd_na = -idd*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
