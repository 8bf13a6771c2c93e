whole-macro spectrum for a -6 dBFS tone

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param release=100n
* reltol 5e-4 costs about a quarter more time than 1e-3, with which two mismatch samples of the wake run
* stopped on 'timestep too small' at near-balanced comparator decisions (doc/failures/wake-timestep-too-small.rst)
.options method=gear reltol=5e-4

* bin 4 of 2048 cycles at 50 MHz
vinp vinp_s 0 sin({vicm} 0.15 97.65625k)
vinn vinn_s 0 sin({vicm} -0.15 97.65625k)

.control
set num_threads=1
* the xspice bridges make ngspice drop trtol to 1, which only costs time steps here. 5 rather than the
* analog default of 7: with 7 one mismatch sample of the wake run stopped with 'timestep too small' at
* a near-balanced comparator decision (doc/failures/wake-timestep-too-small.rst)
set xtrtol=5
set wr_singlescale
save v(dout) v(xdut.op) v(xdut.on)
tran 0.5n 42.3u
let swing = v(xdut.op) - v(xdut.on)
linearize v(dout) swing
wrdata sine.txt v(dout) swing
.endc
.end
