whole-macro spectrum for a -6 dBFS tone on a 4096-cycle record, run outside CI by make sine-long

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param release=100n

* bin 8 of 4096 cycles at 50 MHz, the same tone as the 2048-cycle sine bench
vinp vinp_s 0 sin({vicm} 0.15 97.65625k)
vinn vinn_s 0 sin({vicm} -0.15 97.65625k)

.control
set num_threads=1
* trtol for the xspice bridges, see benches/macro.inc
set xtrtol=5
set wr_singlescale
save v(dout) v(xdut.op) v(xdut.on)
* 64 cycles to settle and 4096 to keep, with the same spare as the 2048-cycle deck
tran 0.5n 83.26u
let swing = v(xdut.op) - v(xdut.on)
linearize v(dout) swing
wrdata sine.txt v(dout) swing
.endc
.end
