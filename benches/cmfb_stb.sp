common-mode feedback loop gain with the biquad network attached
.param vinj=1 iinj=0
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
xamp xp xn op on cmci ibamp en avdd avss amp
xnet vinp vinn xp xn op on rst avdd avss sabnet
xcmfb op on cmco ibcm en avdd avss cmfb

* dac with d held high
xdac xp xn d db ibdac en en avdd avss dac

* summing node and comparator, d held high and the clock held low
xeld op on sp sn d db ibeld en avdd avss eld
xcmp sp sn clk en dq dqb dout avdd avss comparator

* loop break between the common-mode amplifier and the amplifier's control input
* a voltage run and a current run give the loop gain by middlebrook's formula
vbrk cmci cmco dc 0 ac {vinj}
ibrk 0 cmci dc 0 ac {iinj}

.control
set num_threads=1
save cmci cmco vbrk#branch
ac dec 50 1k 10g
let tv = -v(cmco)/v(cmci)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 50 1k 10g
let returned = vbrk#branch
let ti = returned/(1 - returned)
let lg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata cmfb_stb_loop.txt lg

.endc
.end
