.subckt comparator sp sn clk en d db dout avdd avss

* clock input
xcbp clkb clk avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small, it is the only node that toggles in power-down
xcbn clkb clk avss avss sg13_lv_nmos w=0.15u l=0.13u

* enable
xenp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en avss avss sg13_lv_nmos w=0.3u l=0.13u

* clock gate
xgtn gl clkb enb avss sg13_lv_nmos w=0.5u l=0.13u ; the enable latch is open only while clk is low
xgtp gl clk enb avdd sg13_lv_pmos w=0.5u l=0.13u
xglp genl gl avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xgln genl gl avss avss sg13_lv_nmos w=0.3u l=0.13u
xgkp gk genl avdd avdd sg13_lv_pmos w=0.3u l=0.5u
xgkn gk genl avss avss sg13_lv_nmos w=0.3u l=0.5u
xgfn gl clk gk avss sg13_lv_nmos w=0.3u l=0.13u
xgfp gl clkb gk avdd sg13_lv_pmos w=0.3u l=0.13u
xnap gclkb clk avdd avdd sg13_lv_pmos w=2u l=0.13u
xnbp gclkb genl avdd avdd sg13_lv_pmos w=2u l=0.13u
xnan gclkb clk nna avss sg13_lv_nmos w=2u l=0.13u
xnbn nna genl avss avss sg13_lv_nmos w=2u l=0.13u
xgcp gclk gclkb avdd avdd sg13_lv_pmos w=2u l=0.13u
xgcn gclk gclkb avss avss sg13_lv_nmos w=1u l=0.13u

* strongarm
xtail ts gclk avss avss sg13_lv_nmos w=8u l=0.13u ng=2
xip om1 sp ts avss sg13_lv_nmos w=8u l=0.3u ng=2 ; l of 0.3 um has a lower threshold than the short device and still conducts at cold
xin op1 sn ts avss sg13_lv_nmos w=8u l=0.3u ng=2
xcn1 om op om1 avss sg13_lv_nmos w=2u l=0.3u
xcn2 op om op1 avss sg13_lv_nmos w=2u l=0.3u
xcp1 om op avdd avdd sg13_lv_pmos w=2u l=0.13u
xcp2 op om avdd avdd sg13_lv_pmos w=2u l=0.13u
xnkp sp gclk cap_cmim w=1.75u l=1.75u ; cancels most of the common-mode kick, which the eld switches would turn into a state-dependent offset
xnkn sn gclk cap_cmim w=1.75u l=1.75u
xrs1 om1 gclk avdd avdd sg13_lv_pmos w=1u l=0.13u
xrs2 op1 gclk avdd avdd sg13_lv_pmos w=1u l=0.13u
xrs3 om gclk avdd avdd sg13_lv_pmos w=1u l=0.13u
xrs4 op gclk avdd avdd sg13_lv_pmos w=1u l=0.13u

* sr latch
xsiap omb om avdd avdd sg13_lv_pmos w=1u l=0.13u ; buffers keep the latch state off the strongarm outputs
xsian omb om avss avss sg13_lv_nmos w=0.5u l=0.13u
xsibp opb op avdd avdd sg13_lv_pmos w=1u l=0.13u
xsibn opb op avss avss sg13_lv_nmos w=0.5u l=0.13u
xsa1 sa opb avdd avdd sg13_lv_pmos w=2u l=0.13u
xsa2 q qb sa avdd sg13_lv_pmos w=2u l=0.13u
xsa3 q opb avss avss sg13_lv_nmos w=0.5u l=0.13u
xsa4 q qb avss avss sg13_lv_nmos w=0.5u l=0.13u
xsb1 sb omb avdd avdd sg13_lv_pmos w=2u l=0.13u
xsb2 qb q sb avdd sg13_lv_pmos w=2u l=0.13u
xsb3 qb omb avss avss sg13_lv_nmos w=0.5u l=0.13u
xsb4 qb q avss avss sg13_lv_nmos w=0.5u l=0.13u

* retiming clock
xrtt rt gclk avss avss sg13_lv_nmos w=2u l=0.13u
xrap sp scm avss rppd w=0.5u l=193u ; 100 kohm each, the timer sees the input common mode but not the difference
xran sn scm avss rppd w=0.5u l=193u
xrcm scm avss cap_cmim w=6u l=6u
xrtp rn scm rt avss sg13_lv_nmos w=2u l=0.3u ; replica of the input pair at the same gate level, the timer tracks the decision over corners
xrtn rn scm rt avss sg13_lv_nmos w=2u l=0.3u
xrtc rn avss cap_cmim w=2u l=2u
xrtr rn gclk avdd avdd sg13_lv_pmos w=1u l=0.13u
xrt1p rtb rn avdd avdd sg13_lv_pmos w=1u l=0.13u ; high threshold reads the ramp while the pair is saturated
xrt1n rtb rn avss avss sg13_lv_nmos w=0.3u l=0.13u
xrd1p rd1 rtb avdd avdd sg13_lv_pmos w=0.5u l=0.8u
xrd1n rd1 rtb avss avss sg13_lv_nmos w=0.3u l=0.8u
xrd2p rd2 rd1 avdd avdd sg13_lv_pmos w=0.5u l=0.8u
xrd2n rd2 rd1 avss avss sg13_lv_nmos w=0.3u l=0.8u
xrt2p clkdb rd2 avdd avdd sg13_lv_pmos w=1u l=0.13u
xrt2n clkdb rd2 avss avss sg13_lv_nmos w=0.5u l=0.13u
xrt3p clkd clkdb avdd avdd sg13_lv_pmos w=1u l=0.13u
xrt3n clkd clkdb avss avss sg13_lv_nmos w=0.5u l=0.13u

* retiming latch
xtq1 xq clkd q avss sg13_lv_nmos w=1u l=0.13u
xtq2 xq clkdb q avdd sg13_lv_pmos w=1u l=0.13u
xtb1 xqb clkd qb avss sg13_lv_nmos w=1u l=0.13u
xtb2 xqb clkdb qb avdd sg13_lv_pmos w=1u l=0.13u
xkqp xqb xq avdd avdd sg13_lv_pmos w=0.3u l=0.5u
xkqn xqb xq avss avss sg13_lv_nmos w=0.3u l=0.5u
xkbp xq xqb avdd avdd sg13_lv_pmos w=0.3u l=0.5u
xkbn xq xqb avss avss sg13_lv_nmos w=0.3u l=0.5u

* outputs
xodp d xqb avdd avdd sg13_lv_pmos w=2u l=0.13u
xodn d xqb avss avss sg13_lv_nmos w=1u l=0.13u
xobp db xq avdd avdd sg13_lv_pmos w=2u l=0.13u
xobn db xq avss avss sg13_lv_nmos w=1u l=0.13u
xo1p dob d avdd avdd sg13_lv_pmos w=1u l=0.13u
xo1n dob d avss avss sg13_lv_nmos w=0.5u l=0.13u
xo2p dout dob avdd avdd sg13_lv_pmos w=4u l=0.13u
xo2n dout dob avss avss sg13_lv_nmos w=2u l=0.13u

* estimated wiring
cw1 gclk avss 3f
cw2 om avss 2f
cw6 op avss 2f
cw3 clkd avss 2f
cw4 d avss 3f
cw5 db avss 3f

.ends comparator
