bias generator loop gain, opened at the pass device gate

vsupply avdd 0 {vdd}
venable enable 0 {vdd}
renable enable en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 1k
creference vref 0 1p

xbias vref en ib_amp ib_cmfb ib_dac ib_eld gate feedback reference tail avdd 0 bias
xamp feedback reference amp_out tail en avdd 0 biasamp

* break between the error amplifier and the pass device gate
vinject amp_out gate dc 0 ac 1
iinject 0 gate dc 0 ac 0

* consumers, the dac's steering held as before loop start
.include $ROOT/benches/bias_loads.inc
vsteer steer_s 0 0
rsteer steer_s steer 1k

.options method=gear reltol=1e-4
.save v(amp_out) v(gate) i(vinject)

.control
set num_threads=1
ac dec 50 1k 10g
let tv = -v(amp_out)/v(gate)
alter vinject acmag=0
alter iinject acmag=1
ac dec 50 1k 10g
let ti = -i(vinject)/(1 + i(vinject))
let lg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata bias_stb_loop.txt lg
.endc
.end
