.subckt dac xp xn d db ib en avdd avss

* enable
xenbp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xenbn enb en avss avss sg13_lv_nmos w=0.3u l=0.13u

* power-down switches
xswp1 ps1 enb avdd avdd sg13_lv_pmos w=20u l=0.13u ng=4 ; shared source node gives every branch the same drop
xswp2 ps enb ps1 avdd sg13_lv_pmos w=20u l=0.13u ng=4
xswn1 ns1 en avss avss sg13_lv_nmos w=10u l=0.13u ng=2
xswn2 ns en ns1 avss sg13_lv_nmos w=10u l=0.13u ng=2
xoffp ib en avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xoffc vbpc en avdd avdd sg13_lv_pmos w=0.3u l=0.13u
xoffn vbn enb avss avss sg13_lv_nmos w=0.3u l=0.13u

* reference at the ib pin
xmp0 pa0 ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; wide to keep the pin above 0.5 v at 1.08 v
xmc0 ib vbpc pa0 avdd sg13_lv_pmos w=20u l=1u ng=2

* pmos cascode bias
xmb gb gb ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; same size and current as a cascode unit
xrb gb vbpc avss rppd w=0.5u l=39u ; 20 kohm sets 0.2 v across the pmos mains
xnb vbpc vbn ns avss sg13_lv_nmos w=8u l=8u

* start-up
* vbpc high holds the cascodes off, which holds vbn and so vbpc where they are, so a zero-current state exists
* while vbn is low the start node pulls vbpc down
xsup start avss ps avdd sg13_lv_pmos w=0.15u l=10u ; weak, about 0.2 ua
xsus start vbn ns avss sg13_lv_nmos w=2u l=1u ; releases once vbn passes about 0.3 v
xsuk vbpc start ns avss sg13_lv_nmos w=1u l=0.13u ; short, so it does not leak once released

* nmos replica
xmp1 pa1 ib ps avdd sg13_lv_pmos w=20u l=1u ng=2
xmc1 vbn vbpc pa1 avdd sg13_lv_pmos w=20u l=1u ng=2
xrn vbn nr avss rppd w=0.5u l=16u ; drops the replica drain to the tail level, about 0.34 v
xnr nr vbn ns avss sg13_lv_nmos w=8u l=8u ; long, weak inversion keeps the slope near 2 % per 100 mv

* source into xp
xpp1 cp ib ps avdd sg13_lv_pmos w=20u l=1u ng=2
xpp2 cp ib ps avdd sg13_lv_pmos w=20u l=1u ng=2
xpp3 cp ib ps avdd sg13_lv_pmos w=20u l=1u ng=2
xpc1 xp vbpc cp avdd sg13_lv_pmos w=20u l=1u ng=2
xpc2 xp vbpc cp avdd sg13_lv_pmos w=20u l=1u ng=2
xpc3 xp vbpc cp avdd sg13_lv_pmos w=20u l=1u ng=2

* source into xn
xpn1 cn ib ps avdd sg13_lv_pmos w=20u l=1u ng=2
xpn2 cn ib ps avdd sg13_lv_pmos w=20u l=1u ng=2
xpn3 cn ib ps avdd sg13_lv_pmos w=20u l=1u ng=2
xcn1 xn vbpc cn avdd sg13_lv_pmos w=20u l=1u ng=2
xcn2 xn vbpc cn avdd sg13_lv_pmos w=20u l=1u ng=2
xcn3 xn vbpc cn avdd sg13_lv_pmos w=20u l=1u ng=2

* tail
xt1 tail vbn ns avss sg13_lv_nmos w=8u l=8u
xt2 tail vbn ns avss sg13_lv_nmos w=8u l=8u
xt3 tail vbn ns avss sg13_lv_nmos w=8u l=8u
xt4 tail vbn ns avss sg13_lv_nmos w=8u l=8u
xt5 tail vbn ns avss sg13_lv_nmos w=8u l=8u
xt6 tail vbn ns avss sg13_lv_nmos w=8u l=8u

* steering
xsp xp gp tail avss sg13_lv_nmos w=8u l=0.13u
xsn xn gn tail avss sg13_lv_nmos w=8u l=0.13u

* switch drivers
xdpp gp db avdd avdd sg13_lv_pmos w=2u l=0.13u ; strong rise and weak fall make the switches overlap at the crossing
xdpn gp db avss avss sg13_lv_nmos w=0.3u l=0.13u
xdnp gn d avdd avdd sg13_lv_pmos w=2u l=0.13u
xdnn gn d avss avss sg13_lv_nmos w=0.3u l=0.13u

* estimated wiring
cw1 ib avss 5f
cw2 vbpc avss 5f
cw3 vbn avss 5f
cw5 tail avss 3f

.ends dac
