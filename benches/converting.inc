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
