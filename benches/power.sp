supply power of the converting macro

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param release=100n
* reltol 5e-4 costs about a quarter more time than 1e-3, with which two mismatch samples of the wake run
* stopped on 'timestep too small' at near-balanced comparator decisions (doc/failures/wake-timestep-too-small.rst)
.options method=gear reltol=5e-4

* -6 dBFS tone near 100 kHz
vinp vinp_s 0 sin({vicm} 0.15 97.65625k)
vinn vinn_s 0 sin({vicm} -0.15 97.65625k)

* half-supply level for the valid measure, since .control cannot read parameters
vhalf half 0 {vdd/2}

.control
set num_threads=1
* the xspice bridges make ngspice drop trtol to 1, which only costs time steps here. 5 rather than the
* analog default of 7: with 7 one mismatch sample of the wake run stopped with 'timestep too small' at
* a near-balanced comparator decision (doc/failures/wake-timestep-too-small.rst)
set xtrtol=5
save i(vavdd) i(vdvdd) v(valid) v(avdd) v(half)
tran 0.5n 2.0u
meas tran valid_at when v(valid)=v(half) rise=1
meas tran avdd_current avg i(vavdd) from=1.0u to=2.0u
meas tran dvdd_current avg i(vdvdd) from=1.0u to=2.0u
let supply = v(avdd)[0]
if valid_at < 1.0u
  let total = -(avdd_current + dvdd_current) * supply * 1e3
  echo "total_mw = $&total"
end
.endc
.end
