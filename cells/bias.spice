.subckt bias vref en ib_amp ib_cmfb ib_dac ib_eld gate feedback reference tail avdd avss

* enable
xmpi enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, en moves only at wake-up and power-down
xmni enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ; narrower nmos half of the enable inverter

* reference filter
xrf vref reference avss rppd w=2u l=77u ; one r1 unit, its noise stays below that of r_b
xcf reference avss cap_cmim w=30u l=30u ; corner near 12 mhz keeps the pair kickback off the pin

* supply switches
xmps1 psw enb avdd avdd sg13_lv_pmos w=32u l=0.13u ng=4 ; wide, the drop eats the replica headroom at cold
xmps2 ps enb psw avdd sg13_lv_pmos w=32u l=0.13u ng=4 ; twin of xmps1, two short switches in series leak little

* pass device and copies
xmp1 x1 gate ps avdd sg13_lv_pmos w=32u l=5u ng=4 ; w/l sets the gate level inside the amplifier range, area sets the match to xmp4
xmp1c feedback cascode x1 x1 sg13_lv_pmos w=64u l=0.5u ng=8 ; own well, weak inversion, so it needs little more than its threshold above feedback
xmp2 x2 gate ps avdd sg13_lv_pmos w=32u l=5u ng=4 ; equal to xmp1
xmp2c gaten cascode x2 x2 sg13_lv_pmos w=64u l=0.5u ng=8 ; equal to xmp1c

* reference resistor
xrb1 feedback rb1 avss rppd w=2u l=77u ; one r1 unit, 9.99 kohm, so full scale rests on a ratio
xrb2 rb1 rb2 avss rppd w=2u l=77u ; matches xrb1, four units make r_b = 40 kohm
xrb3 rb2 rb3 avss rppd w=2u l=77u ; twin of xrb1
xrb4 rb3 avss avss rppd w=2u l=77u ; twin of xrb1

* pmos cascode gate
* the diode runs in weak inversion like the cascodes, so their gate-source voltages track over the
* corners, and the drop of xrcd holds the copies' drains a saturation voltage and a margin below ps
xmpcd cdiode cdiode ps avdd sg13_lv_pmos w=30u l=5u ; weak inversion, a quarter of the copies' density
xrcd cdiode cascode avss rppd w=0.5u l=160u ; about 80 kohm, 0.2 v at 2.5 ua
xmncd cascode gaten ns avss sg13_lv_nmos w=2u l=4u ; a quarter of xmn1, 2.5 ua

* nmos mirror
xmn1 gaten gaten ns avss sg13_lv_nmos w=8u l=4u ng=4 ; 2 um fingers, as in the outputs and the replica

* cascode gate replica
* a quarter of the current at the density of the mirror and its cascode, so the output mirrors see the diode's drain voltage
xmp3 replica gate ps avdd sg13_lv_pmos w=8u l=5u ; a quarter of xmp1, same finger
xrs replica drain avss rppd w=0.5u l=120u ; lowers the replica cascode drain to the outputs' drain voltage
xmr1c drain replica r1 avss sg13_lv_nmos w=4u l=1u ng=2 ; a quarter of an output cascode
xmr1 r1 r1 ns avss sg13_lv_nmos w=2u l=4u ; a quarter of xmn1

* outputs
xmna1 ca1 gaten ns avss sg13_lv_nmos w=8u l=4u ng=4 ; equal to xmn1, 10 ua out of ib_amp
xmna1c ib_amp replica ca1 avss sg13_lv_nmos w=16u l=1u ng=8 ; weak inversion, saturated with the pin at 0.5 v. short l keeps the replica node light, it settled last at slow
xmnb1 cb1 gaten ns avss sg13_lv_nmos w=8u l=4u ng=4 ; matches xmna1, 10 ua out of ib_cmfb
xmnb1c ib_cmfb replica cb1 avss sg13_lv_nmos w=16u l=1u ng=8 ; twin of xmna1c
xmnd1 cd1 gaten ns avss sg13_lv_nmos w=8u l=4u ng=4 ; matches xmna1, 10 ua out of ib_eld
xmnd1c ib_eld replica cd1 avss sg13_lv_nmos w=16u l=1u ng=8 ; twin of xmna1c
xmne1 tail gaten ns avss sg13_lv_nmos w=3u l=4u ; 3.75 ua error amplifier tail, no cascode so it starts with gaten

* dac chain
* ib_dac sources 20 ua straight into the dac's tail diode, so the tail current passes one pmos copy
* and one nmos mirror; each further mirror would add its own flicker noise to the feedback current.
xmp4a x4 gate ps avdd sg13_lv_pmos w=32u l=5u ng=4 ; equal to xmp1, two of them give the 20 ua dac copy
xmp4b x4 gate ps avdd sg13_lv_pmos w=32u l=5u ng=4 ; twin of xmp4a
xmp4c ib_dac cascode x4 x4 sg13_lv_pmos w=128u l=0.5u ng=16 ; twice xmp1c, so xmp4 sits at the drain voltage of xmp1

* ground switches
xmns1 ns en nsw avss sg13_lv_nmos w=8u l=0.13u ; wide, its drop comes off the output headroom
xmns2 nsw en avss avss sg13_lv_nmos w=8u l=0.13u ; twin of xmns1, two short switches in series leak little

* start-up
* while feedback is low, start pulls the gate down, lends the amplifier a tail, lifts the nmos cascode
* gates and pulls the pmos cascode gates down.
* it releases once feedback is a few hundred millivolts up, and the amplifier finishes the step.
xmpw probe avss ps avdd sg13_lv_pmos w=0.15u l=10u ; weak pull-up, a few hundred na
xmnw probe feedback ns avss sg13_lv_nmos w=0.5u l=4u ; weak, releases late so the amplifier takes over near its final level
xmnh probe gaten ns avss sg13_lv_nmos w=0.5u l=1u ; holds the start-up released while the mirror runs, so an undershoot of feedback cannot fire it again
xmpi1 probeb probe avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small gate load on probe, whose pull-up is weak
xmni1 probeb probe avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, keeps the probe node light
xmpi2 start probeb avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; wider, start drives the long kick gates
xmni2 start probeb avss avss sg13_lv_nmos w=0.3u l=0.13u ; sized like xmni, start needs only logic levels
xmnk gate start kick avss sg13_lv_nmos w=4u l=2u ; long, limits the gate slew so the release comes in time
xmnt tail start kick avss sg13_lv_nmos w=0.6u l=2u ; long like xmnk and narrower, a small start-up tail loan
xmnc2 cascode start kick avss sg13_lv_nmos w=0.6u l=2u ; pulls the pmos cascode gates down, whose diode has no current before gaten runs
xmnk2 kick en avss avss sg13_lv_nmos w=1u l=0.13u ; short series switch, no kick current in power-down
xmnf ps start replica avss sg13_lv_nmos w=1u l=0.13u ; follower, stops a threshold below start

* power-down
xmpg gate en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, parks the pass-device gate at avdd in power-down
xmng gaten enb avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, its leakage is a mirror error
xmns probe enb avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, its off leakage fights the weak probe pull-up
xmnr replica enb avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, little off leakage on the cascode gate node
xmnc cascode enb avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, parks the pmos cascode gates

* estimated wiring
cw1 gate avss 5f
cw2 gaten avss 5f
cw3 replica avss 5f
cw4 feedback avss 3f
.ends bias
