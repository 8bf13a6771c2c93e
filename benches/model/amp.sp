model amplifier open-loop response in the biquad network
.include @header@
.include @netlist@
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
xdacload ibdac ibdac avss avss sg13_lv_nmos w=16u l=8u ng=2 ; stands in for the dac's two tail diode units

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

* network and loop filter
xnet vinp vinn xp xn op on rst avdd avss sabnet
xcmfb op on cmc ibcm en avdd avss cmfb

* open-loop drive
* the virtual grounds are held at ac ground by 1 f and the test signal sits in series with each
* amplifier input, so the outputs carry the loaded open-loop gain
cacp xp 0 1
cacn xn 0 1
vacp ap xp dc 0 ac 0.5
vacn an xn dc 0 ac 0.5 180
xamp ap an op on cmc ibamp en avdd avss amp

* summing node and comparator, d held high and the clock held low
xeld op on sp sn d db ibeld en avdd avss eld
xcmp sp sn clk en dq dqb dout avdd avss comparator

.control
set num_threads=1
set wr_singlescale
save op on xp xn
op
print v(op) v(on) v(xp) v(xn) > amp_op.txt
ac dec 20 10 10g
let gain = v(op) - v(on)
wrdata amp_ac.txt gain
.endc
.end
