power-down supply current with the clock running

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param release=1
* reltol 5e-4 costs about a quarter more time than 1e-3, with which two mismatch samples of the wake run
* stopped on 'timestep too small' at near-balanced comparator decisions (doc/failures/wake-timestep-too-small.rst)
.options method=gear reltol=5e-4

vinp vinp_s 0 {vicm}
vinn vinn_s 0 {vicm}

.control
set num_threads=1
* the xspice bridges make ngspice drop trtol to 1, which only costs time steps here. 5 rather than the
* analog default of 7: with 7 one mismatch sample of the wake run stopped with 'timestep too small' at
* a near-balanced comparator decision (doc/failures/wake-timestep-too-small.rst)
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
