.subckt biasamp plus minus out tail en avdd avss

* enable
xmpi enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, en moves only at wake-up and power-down
xmni enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ; narrower nmos half of the enable inverter

* tail and sink bias
xmpd tail tail avdd avdd sg13_lv_pmos w=16u l=2u ng=2 ; weak inversion, the tail needs only 0.1 v at cold
xmpt source tail avdd avdd sg13_lv_pmos w=16u l=2u ng=2 ; equal to xmpd, copies the 3.75 ua tail into the pair
xmpk cascn tail avdd avdd sg13_lv_pmos w=32u l=2u ng=4 ; twice xmpd, 7.5 ua for the sink bias branch
xrn cascn sinkg avss rppd w=0.5u l=40u ; sets the folding nodes near 0.2 v
xmnkc sinkg cascn sinkd avss sg13_lv_nmos w=8u l=2u ng=2 ; cascode of the sink bias branch, same l as xmca
xmnk sinkd sinkg ns avss sg13_lv_nmos w=16u l=8u ng=2 ; shorter than the sinks so the bias node settles fast, the ratio needs no precision

* input pair
xmpa folda plus source source sg13_lv_pmos w=10u l=2.5u ng=2 ; own well, weak inversion; half the gate of the first cut moves the feedback pole above the loop crossing, 0.65 mv sigma
xmpb foldb minus source source sg13_lv_pmos w=10u l=2.5u ng=2 ; twin of xmpa

* folding sinks and cascodes
* folded so that the output can reach the gate level of the pass device at every corner
xmsa folda sinkg ns avss sg13_lv_nmos w=10u l=10u ng=2 ; large, the sinks carry twice the pair current
xmsb foldb sinkg ns avss sg13_lv_nmos w=10u l=10u ng=2 ; twin of xmsa
xmca cascp cascn folda avss sg13_lv_nmos w=4u l=2u ; narrow, carries only the sink current less the pair half
xmcb out cascn foldb avss sg13_lv_nmos w=4u l=2u ; twin of xmca

* load mirror, self-biased cascode
xrp loadg cascp avdd rppd w=0.5u l=50u ; about 25 kohm, its drop biases the load cascodes
xmlac loadg cascp loada avdd sg13_lv_pmos w=4u l=2u ; wider and shorter than xmla to need little headroom
xmla loada loadg avdd avdd sg13_lv_pmos w=2u l=2.7u ; area against offset, the mirror pole stays near 10 mhz
xmlbc out cascp loadb avdd sg13_lv_pmos w=4u l=2u ; twin of xmlac
xmlb loadb loadg avdd avdd sg13_lv_pmos w=2u l=2.7u ; twin of xmla

* compensation
* the series resistor puts a zero near the feedback node pole
xrz out zero avss rppd w=0.5u l=40u ; about 20 kohm, places the zero with xcc
xcc avdd zero cap_cmim w=12u l=12u ; small, the pass device gates already load the output

* ground switches
xmns1 ns en nsw avss sg13_lv_nmos w=2u l=0.13u ; small, only the amplifier sink currents return through ns
xmns2 nsw en avss avss sg13_lv_nmos w=2u l=0.13u ; twin of xmns1, two short switches in series leak little

* power-down
xmnd sinkg enb avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, only parks sinkg at avss in power-down
xmpu tail en avdd avdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, only parks the tail gate at avdd
xmpl loadg en avdd avdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, only parks loadg at avdd

* estimated wiring
cw1 out avss 5f
cw2 source avss 3f
.ends biasamp
