wake-up and bitstream mean of the whole macro

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param vin=0 release=100n

vinp vinp_s 0 {vicm + 0.3*vin}
vinn vinn_s 0 {vicm - 0.3*vin}

.control
set num_threads=1
* trtol for the xspice bridges, see benches/macro.inc
set xtrtol=5
set wr_singlescale
save v(pd) v(valid) v(dout) v(xdut.xp) v(xdut.xn) v(xdut.xcomparator.gclk)
tran 0.5n 2.9u
let vg_cm = (v(xdut.xp) + v(xdut.xn)) / 2
linearize v(pd) v(valid) v(dout) v(xdut.xcomparator.gclk) vg_cm
wrdata wake.txt v(pd) v(valid) v(dout) v(xdut.xcomparator.gclk) vg_cm
.endc
.end
