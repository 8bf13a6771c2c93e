model comparator threshold under a slow differential ramp
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* logic inputs, the eld's decision held high
ven enable 0 {vdd}
ren enable en 1k
vdh dhigh 0 {vdd}
rdh dhigh dh 1k
vdl dlow 0 0
rdl dlow dl 1k

* clock at the macro pin
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* bias generator, amp, cmfb and dac outputs into kit diodes
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p
xbias vref en ibamp ibcm ibdac ibeld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail en avdd avss biasamp
xampload ibamp ibamp avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4
xcmfbload ibcm ibcm avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4
xdacload ibdac ibdac avss avss sg13_lv_nmos w=16u l=8u ng=2

* amplifier outputs ramped about their common mode
vop op 0 pwl(@ramp_p@)
von on 0 pwl(@ramp_n@)
xeld op on sp sn dh dl ibeld en avdd avss eld
xcmp sp sn clk en d db dout avdd avss comparator
cdout dout 0 50f

.control
set num_threads=1
set wr_singlescale
save clk sp sn d xcmp.gclk xcmp.om xcmp.op xcmp.om1 xcmp.op1
tran 100p @stop@
wrdata comparator_tran.txt v(clk) v(sp) v(sn) v(d) v(xcmp.gclk) v(xcmp.om) v(xcmp.op) v(xcmp.om1) v(xcmp.op1)
.endc
.end
