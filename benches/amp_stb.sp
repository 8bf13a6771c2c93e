amp differential loop gain in the biquad network
.param vinj=0.5 iinj=0
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* logic inputs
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

* bias generator
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p
xbias vref en ibamp ibcm ibdac ibeld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail en avdd avss biasamp

* input at the common mode through the source impedance
* a slow servo on the differential input balances the outputs at dc against the fixed dac and eld
* states, and its 1 f filter opens it at every ac frequency
vicm vcmi 0 {vicm}
esrv srv 0 op on 1000
rsrv srv srvf 1g
csrv srvf 0 1
esp vsp vcmi srvf 0 -0.5
esn vsn vcmi srvf 0 0.5
rinp vsp vinp 50
rinn vsn vinn 50

* loop filter
xamp xp xn aop aon cmc ibamp en avdd avss amp
xnet vinp vinn xp xn op on rst avdd avss sabnet
xcmfb op on cmc ibcm en avdd avss cmfb

* dac with d held high
xdac xp xn d db ibdac en en avdd avss dac

* summing node and comparator, d held high and the clock held low
xeld op on sp sn d db ibeld en avdd avss eld
xcmp sp sn clk en dq dqb dout avdd avss comparator

* loop break at the amplifier outputs
* a differential voltage run and a differential current run give the loop gain by middlebrook's formula
vbrkp op aop dc 0 ac {vinj}
vbrkn on aon dc 0 ac {vinj} 180
ibrkp 0 op dc 0 ac {iinj}
ibrkn 0 on dc 0 ac {iinj} 180

.control
set num_threads=1
save op on aop aon vbrkp#branch vbrkn#branch
ac dec 50 1k 10g
let tv = -(v(aop)-v(aon))/(v(op)-v(on))
alterparam vinj=0
alterparam iinj=0.5
reset
ac dec 50 1k 10g
let returned = vbrkp#branch - vbrkn#branch
let ti = returned/(1 - returned)
let lg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata amp_stb_loop.txt lg

.endc
.end
