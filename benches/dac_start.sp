dac start-up, bias enable to the tail current within 1 %

vsupply avdd 0 {vdd}
venable enable 0 pulse(0 {vdd} 100n 100p 100p 2u 4u)
renable enable en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 1k
creference vref 0 1p

xbias vref en ib_amp ib_cmfb ib_dac ib_eld gate feedback reference tail avdd 0 bias
xamp feedback reference gate tail en avdd 0 biasamp

* the blocks as in the bias start step; the steering follows bias enable, so the deck starts from the
* real power-down state, and then holds the decision steering the whole tail into xp
.include $ROOT/benches/bias_loads.inc
vsteer steer_s 0 pulse(0 {vdd} 100n 100p 100p 2u 4u)
rsteer steer_s steer 1k

.options method=gear reltol=1e-4
.save i(vload_xp) i(vload_xn)

.control
set num_threads=1
set wr_singlescale
tran 0.1n 1.1u 0 0.5n
* the sources are equal, so the difference of the pin currents is the tail
let current = i(vload_xn) - i(vload_xp)
wrdata dac_start.txt current
.endc
.end
