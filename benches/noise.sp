in-band input-referred noise of the loop filter, dac and bias
.options method=gear reltol=1e-4

.include $ROOT/benches/converting.inc

.control
set num_threads=1
* ngspice sums the noise over its own points, so 200 a decade keeps the total within 1 %
* the last argument adds each device's integrated share to the noise2 plot
noise v(op,on) vdiff dec 200 10 500k 1
setplot noise2
let total = inoise_total * 1e6
echo "vin_uvrms = $&total"
print all > noise_devices.txt
* the same from 10 to 25 MHz, where the reference route's density folds into the band through
* the bitstream; a second noise command writes the plots noise3 and noise4
noise v(op,on) vdiff dec 200 10meg 25meg 1
setplot noise4
print all > noise_devices_hf.txt
.endc
.end
