.subckt biasamp plus minus out tail en avdd avss

* enable
xmpi enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xmni enb en avss avss sg13_lv_nmos w=0.3u l=0.13u

* tail and sink bias
xmpd tail tail avdd avdd sg13_lv_pmos w=16u l=2u ng=2 ; weak inversion, the tail needs only 0.1 v at cold
xmpt source tail avdd avdd sg13_lv_pmos w=16u l=2u ng=2
xmpk cascn tail avdd avdd sg13_lv_pmos w=32u l=2u ng=4
xrn cascn sinkg avss rppd w=0.5u l=40u ; sets the folding nodes near 0.2 v
xmnkc sinkg cascn sinkd avss sg13_lv_nmos w=8u l=2u ng=2
xmnk sinkd sinkg ns avss sg13_lv_nmos w=16u l=8u ng=2 ; shorter than the sinks so the bias node settles fast, the ratio needs no precision

* input pair
xmpa folda plus source source sg13_lv_pmos w=20u l=2.5u ng=2 ; own well, weak inversion, 0.45 mv sigma for the pair
xmpb foldb minus source source sg13_lv_pmos w=20u l=2.5u ng=2

* folding sinks and cascodes
* folded so that the output can reach the gate level of the pass device at every corner
xmsa folda sinkg ns avss sg13_lv_nmos w=10u l=10u ng=2 ; large, the sinks carry twice the pair current
xmsb foldb sinkg ns avss sg13_lv_nmos w=10u l=10u ng=2
xmca cascp cascn folda avss sg13_lv_nmos w=4u l=2u
xmcb out cascn foldb avss sg13_lv_nmos w=4u l=2u

* load mirror, self-biased cascode
xrp loadg cascp avdd rppd w=0.5u l=50u
xmlac loadg cascp loada avdd sg13_lv_pmos w=4u l=2u
xmla loada loadg avdd avdd sg13_lv_pmos w=2u l=2.7u ; area against offset, the mirror pole stays near 10 mhz
xmlbc out cascp loadb avdd sg13_lv_pmos w=4u l=2u
xmlb loadb loadg avdd avdd sg13_lv_pmos w=2u l=2.7u

* compensation
* the series resistor puts a zero near the feedback node pole
xrz out zero avss rppd w=0.5u l=40u
xcc avdd zero cap_cmim w=12u l=12u ; small, the pass device gates already load the output

* ground switches
xmns1 ns en nsw avss sg13_lv_nmos w=2u l=0.13u
xmns2 nsw en avss avss sg13_lv_nmos w=2u l=0.13u

* power-down
xmnd sinkg enb avss avss sg13_lv_nmos w=0.15u l=0.13u
xmpu tail en avdd avdd sg13_lv_pmos w=0.15u l=0.13u
xmpl loadg en avdd avdd sg13_lv_pmos w=0.15u l=0.13u

* estimated wiring
cw1 out avss 5f
cw2 source avss 3f
.ends biasamp
