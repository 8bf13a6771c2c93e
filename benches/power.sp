supply power of the converting macro

.include $ROOT/cells/alsbiq.spice
.include $ROOT/benches/macro.inc
.param release=100n

* -6 dBFS tone near 100 kHz
vinp vinp_s 0 sin({vicm} 0.15 97.65625k)
vinn vinn_s 0 sin({vicm} -0.15 97.65625k)

* half-supply level for the valid measure, since .control cannot read parameters
vhalf half 0 {vdd/2}

.control
set num_threads=1
* trtol for the xspice bridges, see benches/macro.inc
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
