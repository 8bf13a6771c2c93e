bias generator start-up, enable to the reference current within 1 %

vsupply avdd 0 {vdd}
venable enable 0 pulse(0 {vdd} 100n 100p 100p 2u 4u)
renable enable en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 1k
creference vref 0 1p

xbias vref en ib_amp ib_cmfb ib_dac ib_eld gate feedback reference tail avdd 0 bias
xamp feedback reference gate tail en avdd 0 biasamp

* consumers, the dac's steering held as before loop start
.include $ROOT/benches/bias_loads.inc
vsteer steer_s 0 0
rsteer steer_s steer 1k

.options method=gear reltol=1e-4
.save i(vload_dac)

.control
set num_threads=1
set wr_singlescale
tran 0.1n 1.1u 0 0.5n
let current = i(vload_dac)
wrdata bias_start.txt current
.endc
.end
