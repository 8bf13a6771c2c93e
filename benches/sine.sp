whole-macro spectrum for a -6 dBFS tone

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param release=100n

* bin 4 of 2048 cycles at 50 MHz
vinp vinp_s 0 sin({vicm} 0.15 97.65625k)
vinn vinn_s 0 sin({vicm} -0.15 97.65625k)

.control
set num_threads=1
* trtol for the xspice bridges, see benches/macro.inc
set xtrtol=5
set wr_singlescale
save v(dout) v(xdut.op) v(xdut.on)
tran 0.5n 42.3u
let swing = v(xdut.op) - v(xdut.on)
linearize v(dout) swing
wrdata sine.txt v(dout) swing
.endc
.end
