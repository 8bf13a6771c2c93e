saturation margin of the reference chain, v_ds less v_dsat of each device that sets or carries the dac's current
* the macro's blocks in the noise deck's converting state: decision held high, input balanced by a slow servo
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* logic inputs, the decision held high and the clock low
ven enable 0 {vdd}
ren enable en 1k
vrst reset 0 0
rrst reset rst 1k
vclk clock 0 0
rclk clock clk 1k
vd dhigh 0 {vdd}
rd dhigh d 1k
vdb dlow 0 0
rdb dlow db 1k

* reference from the chip
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p

* input at +1 fs, which balances the held decision at dc
* a slow servo trims the differential input so the outputs stay balanced, and its 1 f filter
* opens it at every frequency of the analysis
vicm vcm 0 {vicm}
* with a gain of 100 the operating point failed at cold on the drawn amplifier (nan in gmin and
* source stepping); 10 and 1000 both converge and give the same noise to 0.01 uV
esrv srv 0 op on 1000
rsrv srv srvf 1g
csrv srvf 0 1
vdiff vdp vcm dc 0.3 ac 1
esp vsp vdp srvf 0 -0.5
esn vsn vcm srvf 0 0.5
vneg vsn vsn_fs dc 0.3
rinp vsp vinp 50
rinn vsn_fs vinn 50

xbias vref en ib_amp ib_cmfb ib_dac ib_eld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail en avdd avss biasamp
xamp xp xn op on cmc ib_amp en avdd avss amp
xcmfb op on cmc ib_cmfb en avdd avss cmfb
xsabnet vinp vinn xp xn op on rst avdd avss sabnet
xeld op on sp sn d db ib_eld en avdd avss eld
xcomparator sp sn clk en dq dqb dout avdd avss comparator
xdac xp xn d db ib_dac en en avdd avss dac

.control
set num_threads=1
op
* the bias amplifier, the pass device, its cascode, the dac copy and its cascode, the amplifier's tail
set chain = ( n.xbias.xmp1.nsg13_lv_pmos n.xbias.xmp1c.nsg13_lv_pmos n.xbias.xmp4a.nsg13_lv_pmos n.xbias.xmp4b.nsg13_lv_pmos )
set chain = ( $chain n.xbias.xmp4c.nsg13_lv_pmos n.xbias.xmne1.nsg13_lv_nmos )
* every signal device of the bias amplifier
set chain = ( $chain n.xbiasamp.xmpd.nsg13_lv_pmos n.xbiasamp.xmpt1.nsg13_lv_pmos n.xbiasamp.xmpt2.nsg13_lv_pmos )
set chain = ( $chain n.xbiasamp.xmpk.nsg13_lv_pmos n.xbiasamp.xmnk.nsg13_lv_nmos n.xbiasamp.xmpa.nsg13_lv_pmos )
set chain = ( $chain n.xbiasamp.xmpb.nsg13_lv_pmos n.xbiasamp.xmsa.nsg13_lv_nmos n.xbiasamp.xmsb.nsg13_lv_nmos n.xbiasamp.xmca.nsg13_lv_nmos )
set chain = ( $chain n.xbiasamp.xmcb.nsg13_lv_nmos n.xbiasamp.xmla.nsg13_lv_pmos n.xbiasamp.xmlb.nsg13_lv_pmos )
* the dac's diode, tail, source gate chain and constant sources
set chain = ( $chain n.xdac.xnr1.nsg13_lv_nmos n.xdac.xnr2.nsg13_lv_nmos n.xdac.xt1.nsg13_lv_nmos n.xdac.xt2.nsg13_lv_nmos )
set chain = ( $chain n.xdac.xt3.nsg13_lv_nmos n.xdac.xt4.nsg13_lv_nmos n.xdac.xt5.nsg13_lv_nmos n.xdac.xt6.nsg13_lv_nmos )
set chain = ( $chain n.xdac.xns1.nsg13_lv_nmos n.xdac.xns2.nsg13_lv_nmos n.xdac.xns3.nsg13_lv_nmos n.xdac.xnl.nsg13_lv_nmos )
set chain = ( $chain n.xdac.xmsd1.nsg13_lv_pmos n.xdac.xmsd2.nsg13_lv_pmos n.xdac.xmsd3.nsg13_lv_pmos n.xdac.xmsd4.nsg13_lv_pmos )
set chain = ( $chain n.xdac.xpp1.nsg13_lv_pmos n.xdac.xpp2.nsg13_lv_pmos n.xdac.xpp3.nsg13_lv_pmos n.xdac.xpn1.nsg13_lv_pmos )
set chain = ( $chain n.xdac.xpn2.nsg13_lv_pmos n.xdac.xpn3.nsg13_lv_pmos )
* drain-source and saturation voltages go to a file, since a 'name = value' line in the output would
* be a figure; unlet first, so that a device that is missing prints empty fields
foreach device $chain
  unlet vds
  unlet vdss
  let vds = @{$device}[vds]
  let vdss = @{$device}[vdss]
  echo "$device $&vds $&vdss" >> saturation.txt
end
.endc
.end
