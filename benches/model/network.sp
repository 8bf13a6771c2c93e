model network admittances of sabnet with the amplifier's input attached
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* logic inputs, network out of reset
ven enable 0 {vdd}
ren enable en 1k
vrst reset 0 0
rrst reset rst 1k

* bias generator, unused outputs into kit diodes
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p
xbias vref en ibamp ibcm ibdac ibeld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail en avdd avss biasamp
xdacload ibdac ibdac avss avss sg13_lv_nmos w=16u l=8u ng=2
xeldload ibeld ibeld avdd avdd sg13_lv_pmos w=20u l=1u ng=2

* xp driven, every other pin of the network held through its own source
vxp xp 0 dc @vg@ ac 1
vxn xn 0 dc @vg@ ac 0
vinp vinp 0 dc {vicm} ac 0
vinn vinn 0 dc {vicm} ac 0
vop op 0 dc @vo@ ac 0
von on 0 dc @vo@ ac 0
vnetss netss 0 0
xnet vinp vinn xp xn op on rst avdd netss sabnet

* amplifier input on the virtual grounds, its outputs held apart from the network's
vaop aop 0 @vo@
vaon aon 0 @vo@
xamp xp xn aop aon cmc ibamp en avdd avss amp
xcmfb aop aon cmc ibcm en avdd avss cmfb

.control
set num_threads=1
set wr_singlescale
save vxp#branch vxn#branch vinp#branch vinn#branch vop#branch von#branch
ac dec 1 100 1meg
wrdata network_ac.txt vxp#branch vxn#branch vinp#branch vinn#branch vop#branch von#branch
.endc
.end
