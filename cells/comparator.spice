.subckt comparator sp sn clk en d db dout avdd avss

* clock input
xcbp clkb clk avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small, it is the only node that toggles in power-down
xcbn clkb clk avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum width for the same reason as xcbp

* enable
xenp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, en is static while converting
xenn enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ; small like xenp

* clock gate
xgtn gl clkb enb avss sg13_lv_nmos w=0.5u l=0.13u ; the enable latch is open only while clk is low
xgtp gl clk enb avdd sg13_lv_pmos w=0.5u l=0.13u ; pmos half of the pass gate, matches xgtn
xglp genl gl avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, genl settles during the low phase
xgln genl gl avss avss sg13_lv_nmos w=0.3u l=0.13u ; small like xglp
xgkp gk genl avdd avdd sg13_lv_pmos w=0.3u l=0.5u ; long l keeps the feedback weaker than xgtn at overlapping edges
xgkn gk genl avss avss sg13_lv_nmos w=0.3u l=0.5u ; matches xgkp
xgfn gl clk gk avss sg13_lv_nmos w=0.3u l=0.13u ; small, holds gl only while clk is high
xgfp gl clkb gk avdd sg13_lv_pmos w=0.3u l=0.13u ; matches xgfn
xnap gclkb clk avdd avdd sg13_lv_pmos w=2u l=0.13u ; balanced against the series stack of xnan and xnbn
xnbp gclkb genl avdd avdd sg13_lv_pmos w=2u l=0.13u ; matches xnap
xnan gclkb clk nna avss sg13_lv_nmos w=2u l=0.13u ; series stack, doubled for the edge that starts the decision
xnbn nna genl avss avss sg13_lv_nmos w=2u l=0.13u ; matches xnan
xgcp gclk gclkb avdd avdd sg13_lv_pmos w=2u l=0.13u ; wide, the rising gclk drives xtail and starts the decision
xgcn gclk gclkb avss avss sg13_lv_nmos w=1u l=0.13u ; half of xgcp, the falling edge only starts the reset

* strongarm
xtail ts gclk avss avss sg13_lv_nmos w=8u l=0.13u ng=2 ; short and wide so the tail turns on fast
xip om1 sp ts avss sg13_lv_nmos w=8u l=0.3u ng=2 ; l of 0.3 um has a lower threshold than the short device and still conducts at cold
xin op1 sn ts avss sg13_lv_nmos w=8u l=0.3u ng=2 ; matches xip
xcn1 om op om1 avss sg13_lv_nmos w=2u l=0.3u ; longer l for matching, the latch offset reaches the input
xcn2 op om op1 avss sg13_lv_nmos w=2u l=0.3u ; matches xcn1
xcp1 om op avdd avdd sg13_lv_pmos w=2u l=0.13u ; short l for fast regeneration to avdd
xcp2 op om avdd avdd sg13_lv_pmos w=2u l=0.13u ; matches xcp1
xnkp sp gclk cap_cmim w=1.75u l=1.75u ; cancels most of the common-mode kick, which the eld switches would turn into a state-dependent offset
xnkn sn gclk cap_cmim w=1.75u l=1.75u ; matches xnkp
xrs1 om1 gclk avdd avdd sg13_lv_pmos w=1u l=0.13u ; small, the precharge has the whole low phase
xrs2 op1 gclk avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xrs1
xrs3 om gclk avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xrs1
xrs4 op gclk avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xrs1

* sr latch
xsiap omb om avdd avdd sg13_lv_pmos w=1u l=0.13u ; buffers keep the latch state off the strongarm outputs
xsian omb om avss avss sg13_lv_nmos w=0.5u l=0.13u ; half of xsiap, light load on the strongarm output
xsibp opb op avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xsiap
xsibn opb op avss avss sg13_lv_nmos w=0.5u l=0.13u ; matches xsian
xsa1 sa opb avdd avdd sg13_lv_pmos w=2u l=0.13u ; series pmos pair doubled, q rises through both
xsa2 q qb sa avdd sg13_lv_pmos w=2u l=0.13u ; series twin of xsa1
xsa3 q opb avss avss sg13_lv_nmos w=0.5u l=0.13u ; small, one nmos alone pulls q low
xsa4 q qb avss avss sg13_lv_nmos w=0.5u l=0.13u ; matches xsa3
xsb1 sb omb avdd avdd sg13_lv_pmos w=2u l=0.13u ; matches xsa1
xsb2 qb q sb avdd sg13_lv_pmos w=2u l=0.13u ; matches xsa2
xsb3 qb omb avss avss sg13_lv_nmos w=0.5u l=0.13u ; matches xsa3
xsb4 qb q avss avss sg13_lv_nmos w=0.5u l=0.13u ; matches xsa4

* retiming clock
xrtt rt gclk avss avss sg13_lv_nmos w=2u l=0.13u ; a quarter of xtail, like the replica pair to the input pair
xrap sp scm avss rppd w=0.5u l=193u ; 100 kohm each, the timer sees the input common mode but not the difference
xran sn scm avss rppd w=0.5u l=193u ; matches xrap
xrcm scm avss cap_cmim w=6u l=6u ; about 54 ff, filters scm at the replica gates
xrtp rn scm rt avss sg13_lv_nmos w=2u l=0.3u ; replica of the input pair at the same gate level, the timer tracks the decision over corners
xrtn rn scm rt avss sg13_lv_nmos w=2u l=0.3u ; twin of xrtp
xrtc rn avss cap_cmim w=2u l=2u ; about 6 ff, sets the rn ramp with the replica current
xrtr rn gclk avdd avdd sg13_lv_pmos w=1u l=0.13u ; small, precharges rn over the whole low phase
xrt1p rtb rn avdd avdd sg13_lv_pmos w=1u l=0.13u ; high threshold reads the ramp while the pair is saturated
xrt1n rtb rn avss avss sg13_lv_nmos w=0.3u l=0.13u ; weak pull-down, raises the threshold with xrt1p
xrd1p rd1 rtb avdd avdd sg13_lv_pmos w=0.5u l=0.8u ; long l delays the timer edge after the ramp
xrd1n rd1 rtb avss avss sg13_lv_nmos w=0.3u l=0.8u ; long l like xrd1p
xrd2p rd2 rd1 avdd avdd sg13_lv_pmos w=0.5u l=0.8u ; matches xrd1p
xrd2n rd2 rd1 avss avss sg13_lv_nmos w=0.3u l=0.8u ; matches xrd1n
xrt2p clkdb rd2 avdd avdd sg13_lv_pmos w=1u l=0.13u ; restores a sharp edge after the long-l stages
xrt2n clkdb rd2 avss avss sg13_lv_nmos w=0.5u l=0.13u ; usual 2:1 inverter ratio with xrt2p
xrt3p clkd clkdb avdd avdd sg13_lv_pmos w=1u l=0.13u ; drives the nmos gates of the retiming latch
xrt3n clkd clkdb avss avss sg13_lv_nmos w=0.5u l=0.13u ; usual 2:1 inverter ratio with xrt3p

* retiming latch
xtq1 xq clkd q avss sg13_lv_nmos w=1u l=0.13u ; 1 um overwrites the long-l keepers
xtq2 xq clkdb q avdd sg13_lv_pmos w=1u l=0.13u ; pmos half of the pass gate, matches xtq1
xtb1 xqb clkd qb avss sg13_lv_nmos w=1u l=0.13u ; matches xtq1
xtb2 xqb clkdb qb avdd sg13_lv_pmos w=1u l=0.13u ; matches xtq2
xkqp xqb xq avdd avdd sg13_lv_pmos w=0.3u l=0.5u ; long l keeps it weaker than the pass gates
xkqn xqb xq avss avss sg13_lv_nmos w=0.3u l=0.5u ; matches xkqp
xkbp xq xqb avdd avdd sg13_lv_pmos w=0.3u l=0.5u ; matches xkqp
xkbn xq xqb avss avss sg13_lv_nmos w=0.3u l=0.5u ; matches xkqn

* outputs
xodp d xqb avdd avdd sg13_lv_pmos w=2u l=0.13u ; 2 um drives d into the dac and eld switch drivers
xodn d xqb avss avss sg13_lv_nmos w=1u l=0.13u ; usual 2:1 inverter ratio with xodp
xobp db xq avdd avdd sg13_lv_pmos w=2u l=0.13u ; matches xodp
xobn db xq avss avss sg13_lv_nmos w=1u l=0.13u ; matches xodn
xo1p dob d avdd avdd sg13_lv_pmos w=1u l=0.13u ; small first stage keeps the load on d light
xo1n dob d avss avss sg13_lv_nmos w=0.5u l=0.13u ; 2:1 with xo1p
xo2p dout dob avdd avdd sg13_lv_pmos w=4u l=0.13u ; largest stage, dout leaves the macro
xo2n dout dob avss avss sg13_lv_nmos w=2u l=0.13u ; 2:1 with xo2p

* estimated wiring
cw1 gclk avss 3f
cw2 om avss 2f
cw6 op avss 2f
cw3 clkd avss 2f
cw4 d avss 3f
cw5 db avss 3f

.ends comparator
