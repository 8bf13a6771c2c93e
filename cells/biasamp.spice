.subckt biasamp plus minus out tail en avdd avss

* enable
xmpi enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, en moves only at wake-up and power-down
xmni enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ; narrower nmos half of the enable inverter

* tail and sink bias
xmpd tail tail avdd avdd sg13_lv_pmos w=48u l=2u ng=6 ; weak inversion, the tail needs only 0.1 v at cold
xmpt1 source tail avdd avdd sg13_lv_pmos w=48u l=2u ng=6 ; equal to xmpd
xmpt2 source tail avdd avdd sg13_lv_pmos w=48u l=2u ng=6 ; twin of xmpt1, 7.5 ua into the pair
xmpk cascn tail avdd avdd sg13_lv_pmos w=60u l=2u ng=5 ; 4.7 ua, 3.75 ua for xmnk and the rest through xrg
xrt cascn sinkd avss rppd w=0.5u l=45u ; with xrb, holds the folding nodes a saturation voltage and a margin above avss
xmnk sinkd sinkg ns avss sg13_lv_nmos w=6u l=4u ; two thirds of a sink
* the sink gate hangs below the drain of xmnk by the drop of xrb, so xmnk stays saturated in weak
* inversion at ff and 125 c
xrb sinkd sinkg avss rppd w=0.5u l=77u ; about 40 kohm
xrg sinkg avss avss rhigh w=0.5u l=90u ; about 240 kohm, a microampere through xrb; to avss, so the parked sink gate draws nothing in power-down

* input pair
xmpa folda plus source source sg13_lv_pmos w=40u l=1.25u ng=8 ; own well, weak inversion, area against flicker noise and offset
xmpb foldb minus source source sg13_lv_pmos w=40u l=1.25u ng=8 ; twin of xmpa

* folding sinks and cascodes
* the sinks and cascodes run near weak inversion, so the output reaches down to the pass-device
* gate at ss, 1.08 v, 125 c with both of them saturated
xmsa folda sinkg ns avss sg13_lv_nmos w=9u l=4u ng=2 ; 5.6 ua, the pair half and a light cascode branch, whose loads then add little flicker noise
xmsb foldb sinkg ns avss sg13_lv_nmos w=9u l=4u ng=2 ; twin of xmsa
xmca loadg cascn folda avss sg13_lv_nmos w=8u l=0.5u ; weak inversion, short so the folding node pole stays high
xmcb out cascn foldb avss sg13_lv_nmos w=8u l=0.5u ; twin of xmca

* load mirror
* no cascode on the loads: the output reaches up to the pass-device gate at ff, 1.32 v, 125 c, and the
* long output load alone keeps the gain; its drain mismatch against the diode is a small offset
xmla loadg loadg avdd avdd sg13_lv_pmos w=4u l=2u ; diode, strong inversion, light enough for the mirror pole
xmlb out loadg avdd avdd sg13_lv_pmos w=4u l=2u ; equal to xmla

* compensation
* the output is the dominant pole; the extra capacitor keeps the bias loop's crossing below 6 mhz at
* cold, so the pass device's noise that the loop hands to the copies falls off before 10 mhz
xrz out zero avss rppd w=0.5u l=4u ; about 2 kohm, a zero above the crossing
xcc avdd zero cap_cmim w=70u l=70u ; about 7 pf to avdd, so the gate follows the supply

* ground switches
xmns1 ns en nsw avss sg13_lv_nmos w=4u l=0.13u ; small, only the sink currents return through ns
xmns2 nsw en avss avss sg13_lv_nmos w=4u l=0.13u ; twin of xmns1, two short switches in series leak little

* power-down
xmnd sinkg enb avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, only parks sinkg at avss in power-down
xmpu tail en avdd avdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, only parks the tail gate at avdd
xmpl loadg en avdd avdd sg13_lv_pmos w=0.15u l=0.13u ; minimum, only parks loadg at avdd

* estimated wiring
cw1 out avss 5f
cw2 source avss 3f
.ends biasamp
