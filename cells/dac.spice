.subckt dac xp xn d db ib en steer avdd avss

* enable
xenbp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, en moves only at wake-up and power-down
xenbn enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ; narrower nmos half of the enable inverter

* power-down switches
xswp1 ps1 enb avdd avdd sg13_lv_pmos w=20u l=0.13u ng=4 ; shared source node gives every branch the same drop
xswp2 ps enb ps1 avdd sg13_lv_pmos w=20u l=0.13u ng=4 ; twin of xswp1, two short switches in series leak little
xswn1 ns1 en avss avss sg13_lv_nmos w=10u l=0.13u ng=2 ; half the width of xswp1, nmos mobility keeps the drop small
xswn2 ns en ns1 avss sg13_lv_nmos w=10u l=0.13u ng=2 ; twin of xswn1, second switch of the stack
xoffp ib en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small, only parks ib at avdd in power-down
xoffc vbpc en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; matches xoffp, parks vbpc at avdd
xoffn vbn enb avss avss sg13_lv_nmos w=0.3u l=0.13u ; small and short, little off leakage into vbn

* reference at the ib pin
xmp0 pa0 ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; wide to keep the pin above 0.5 v at 1.08 v
xmc0 ib vbpc pa0 avdd sg13_lv_pmos w=20u l=1u ng=2 ; one cascode unit, holds pa0 at the sources' drain voltage

* pmos cascode bias
xmb gb gb ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; same size and current as a cascode unit
xrb gb vbpc avss rppd w=0.5u l=39u ; 20 kohm sets 0.2 v across the pmos mains
xnb vbpc vbn ns avss sg13_lv_nmos w=8u l=8u ; same unit as the tail, about 10 ua for the cascode bias

* start-up
* vbpc high holds the cascodes off, which holds vbn and so vbpc where they are, so a zero-current state exists
* while vbn is low the start node pulls vbpc down
xsup start avss ps avdd sg13_lv_pmos w=0.15u l=10u ; weak, about 0.2 ua
xsus start vbn ns avss sg13_lv_nmos w=0.5u l=2u ; weak, so it releases above the zero-current level of vbn also at ff and 125 c
xsuk vbpc start ns avss sg13_lv_nmos w=1u l=0.13u ; short, so it does not leak once released

* nmos replica
xmp1 pa1 ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; equal to xmp0, 10 ua into the nmos replica
xmc1 vbn vbpc pa1 avdd sg13_lv_pmos w=20u l=1u ng=2 ; matches xmc0
xrn vbn nr avss rppd w=0.5u l=16u ; drops the replica drain to the tail level, about 0.34 v
xnr nr vbn ns avss sg13_lv_nmos w=8u l=8u ; long, weak inversion keeps the slope near 2 % per 100 mv

* source into xp
xpp1 cp ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; equal to xmp0, three units give i_d/2 = 30 ua
xpp2 cp ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xpp1
xpp3 cp ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xpp1
xpc1 xp vbpc cp avdd sg13_lv_pmos w=20u l=1u ng=2 ; equal to xmc0, so cp sits at the level of pa0
xpc2 xp vbpc cp avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xpc1
xpc3 xp vbpc cp avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xpc1

* source into xn
xpn1 cn ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; matches xpp1, balances the two sides
xpn2 cn ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xpn1
xpn3 cn ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xpn1
xcn1 xn vbpc cn avdd sg13_lv_pmos w=20u l=1u ng=2 ; matches xpc1
xcn2 xn vbpc cn avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xcn1
xcn3 xn vbpc cn avdd sg13_lv_pmos w=20u l=1u ng=2 ; twin of xcn1

* tail
xt1 tail vbn ns avss sg13_lv_nmos w=8u l=8u ; six copies of xnr set the 6:1 ratio, i_d = 60 ua
xt2 tail vbn ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt3 tail vbn ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt4 tail vbn ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt5 tail vbn ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt6 tail vbn ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1

* steering
xsp xp gp tail avss sg13_lv_nmos w=8u l=0.13u ; short for speed, wide so the tail sits just below xp
xsn xn gn tail avss sg13_lv_nmos w=8u l=0.13u ; twin of xsp

* switch drivers
* nand gates hold both switches on until steer rises, so the tail runs and settles from en on
xdpp gp db avdd avdd sg13_lv_pmos w=2u l=0.13u ; strong rise and weak fall make the switches overlap at the crossing
xdpn gp db dps avss sg13_lv_nmos w=0.4u l=0.13u ; narrow, with xdps it gives gp the weak fall of a 0.3 um device
xdps dps steer avss avss sg13_lv_nmos w=1.2u l=0.13u ; wide series switch, static while converting
xdpq gp steer avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small, only holds gp high before steer
xdnp gn d avdd avdd sg13_lv_pmos w=2u l=0.13u ; matches xdpp
xdnn gn d dns avss sg13_lv_nmos w=0.4u l=0.13u ; matches xdpn
xdns dns steer avss avss sg13_lv_nmos w=1.2u l=0.13u ; matches xdps
xdnq gn steer avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; matches xdpq

* estimated wiring
cw1 ib avss 5f
cw2 vbpc avss 5f
cw3 vbn avss 5f
cw5 tail avss 3f

.ends dac
