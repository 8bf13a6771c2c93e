power-down supply current with the clock running

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param release=1

vinp vinp_s 0 {vicm}
vinn vinn_s 0 {vicm}

.control
set num_threads=1
* trtol for the xspice bridges, see benches/macro.inc
set xtrtol=5
save i(vavdd) v(xdut.bias_en)
tran 0.5n 1.2u
meas tran bias_en_max max v(xdut.bias_en) from=0.1u to=1.2u
meas tran avdd_current avg i(vavdd) from=0.8u to=1.2u
if bias_en_max < 0.1
  let idd = -avdd_current * 1e6
  echo "idd_ua = $&idd"
end
.endc
.end
