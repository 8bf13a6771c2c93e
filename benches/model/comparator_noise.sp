model comparator input stage noise during integration
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* tail on, inputs at their common mode
vgclk gclk 0 {vdd}
vsp sp 0 dc @input_cm@ ac 1
vsn sn 0 dc @input_cm@

* the strongarm's tail and input pair, copied from the comparator
@devices@

* integrating nodes held at their mid-integration level, their currents read by noiseless ccvs
vlevel level 0 @level@
vam om1 level 0
van op1 level 0
hp outp 0 vam 1k
hn outn 0 van 1k

.control
set num_threads=1
set wr_singlescale
noise v(outp,outn) vsp dec 20 1k 100g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum
.endc
.end
