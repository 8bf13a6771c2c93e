wake-up and bitstream mean of the whole macro

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param vin=0 release=100n
* reltol 5e-4 costs about a quarter more time than 1e-3, with which two mismatch samples of the wake run
* stopped on 'timestep too small' at near-balanced comparator decisions (doc/failures/wake-timestep-too-small.rst)
.options method=gear reltol=5e-4

vinp vinp_s 0 {vicm + 0.3*vin}
vinn vinn_s 0 {vicm - 0.3*vin}

.control
set num_threads=1
* the xspice bridges make ngspice drop trtol to 1, which only costs time steps here. 5 rather than the
* analog default of 7: with 7 one mismatch sample of the wake run stopped with 'timestep too small' at
* a near-balanced comparator decision (doc/failures/wake-timestep-too-small.rst)
set xtrtol=5
set wr_singlescale
save v(pd) v(valid) v(dout) v(xdut.xp) v(xdut.xn) v(xdut.xcomparator.gclk)
tran 0.5n 2.9u
let vg_cm = (v(xdut.xp) + v(xdut.xn)) / 2
linearize v(pd) v(valid) v(dout) v(xdut.xcomparator.gclk) vg_cm
wrdata wake.txt v(pd) v(valid) v(dout) v(xdut.xcomparator.gclk) vg_cm
.endc
.end
