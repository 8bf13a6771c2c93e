model dac current, eld step and summing node
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* logic inputs, the clock low, the decision swept by vd and db its complement
ven enable 0 {vdd}
ren enable en 1k
vclk clock 0 0
rclk clock clk 1k
vd dsweep 0 {vdd}
rd dsweep d 1k
bdb dlow 0 v = {vdd} - v(dsweep)
rdb dlow db 1k

* bias generator, amp and cmfb outputs into kit diodes
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p
xbias vref en ibamp ibcm ibdac ibeld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail en avdd avss biasamp
xampload ibamp ibamp avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4
xcmfbload ibcm ibcm avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4

* dac into both virtual grounds held through ammeters
xdac dxp dxn d db ibdac en en avdd avss dac
vmp dxp xp 0
vmn dxn xn 0
vxp xp 0 @vg@
vxn xn 0 @vg@

* amplifier outputs held at their common mode, eld and comparator after them
vop op 0 dc @vo@ ac 0.5
von on 0 dc @vo@ ac 0.5 180
xeld op on sp sn d db ibeld en avdd avss eld
xcmp sp sn clk en dq dqb dout avdd avss comparator

.control
set num_threads=1
set wr_singlescale
save sp sn vmp#branch vmn#branch
dc vd 0 @vdd@ @vdd@
wrdata blocks_dc.txt v(sp) v(sn) vmp#branch vmn#branch
ac dec 20 1meg 100g
let vs = v(sp) - v(sn)
wrdata summing_ac.txt vs
.endc
.end
