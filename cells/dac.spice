.subckt dac xp xn d db ib en steer avdd avss

* enable
xenbp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, en moves only at wake-up and power-down
xenbn enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ; narrower nmos half of the enable inverter

* power-down switches
xswp1 ps1 enb avdd avdd sg13_lv_pmos w=20u l=0.13u ng=4 ; shared source node gives every branch the same drop
xswp2 ps enb ps1 avdd sg13_lv_pmos w=20u l=0.13u ng=4 ; twin of xswp1, two short switches in series leak little
xswn1 ns1 en avss avss sg13_lv_nmos w=10u l=0.13u ng=2 ; half the width of xswp1, nmos mobility keeps the drop small
xswn2 ns en ns1 avss sg13_lv_nmos w=10u l=0.13u ng=2 ; twin of xswn1, second switch of the stack
xoffn ib enb avss avss sg13_lv_nmos w=0.3u l=0.13u ; small and short, little off leakage into ib
xoffp vbp en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small, only parks the source gate at avdd in power-down

* nmos reference at the ib pin
* the bias generator sources 20 ua into two tail units, so the tail sees one pmos copy and one nmos mirror
xrn ib nr avss rppd w=1u l=16u ; half of a 0.5 um strip at twice the current, drops the diode drain to the tail level
xnr1 nr ib ns avss sg13_lv_nmos w=8u l=8u ; long, weak inversion keeps the slope near 2 % per 100 mv
xnr2 nr ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xnr1

* gate of the constant sources
* its noise moves both sides alike, so only the sources' own noise reaches the input.
* the diodes' drains sit 0.2 v above their gates, so the copies into them keep the drain voltage of the
* tail diode at ss and 125 c, where the source gate falls to 0.2 v
xns1 dd ib ns avss sg13_lv_nmos w=8u l=8u ; copy of a tail unit, 10 ua
xns2 dd ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xns1
xns3 dd ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xns1, with xnl 40 ua charge the source gates in time
xnl vbp ib ns avss sg13_lv_nmos w=8u l=8u ; one unit through xrl, its drain may sit low
xrl dd vbp avss rppd w=0.5u l=39u ; 20 kohm at 10 ua, the drain shift
xmsd1 dd vbp ps avdd sg13_lv_pmos w=10u l=8u ; one source unit as a diode through xrl
xmsd2 dd vbp ps avdd sg13_lv_pmos w=10u l=8u ; twin of xmsd1
xmsd3 dd vbp ps avdd sg13_lv_pmos w=10u l=8u ; twin of xmsd1
xmsd4 dd vbp ps avdd sg13_lv_pmos w=10u l=8u ; twin of xmsd1, four units at 40 ua keep the unit density

* start-up of the source gate
* while the sources give less than 90 % of what the tail takes, the probe loses to its sink, kb rises and
* the kick pulls the source gate down, so the tail never pulls the virtual grounds down on its own
xkp k vbp ps avdd sg13_lv_pmos w=1u l=8u ; a tenth of a source unit, 1 ua once the sources run
xkn k ib ns avss sg13_lv_nmos w=0.72u l=8u ; 0.9 ua, so it lets go once the sources give 90 % of their share of the tail
xkr k enb avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, holds the probe low in power-down
xkip kb k avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small inverter, the probe node is weak
xkin kb k avss avss sg13_lv_nmos w=0.15u l=0.13u ; minimum, the nmos half of the probe inverter
xkk vbp kb ns avss sg13_lv_nmos w=2u l=0.5u ; strong enough to bring the source gates down in tens of ns

* source into xp
* long and without cascode: low transconductance at 10 ua, so their own flicker and thermal noise stay low
xpp1 xp vbp ps avdd sg13_lv_pmos w=10u l=8u ; three units give i_d/2 = 30 ua
xpp2 xp vbp ps avdd sg13_lv_pmos w=10u l=8u ; twin of xpp1
xpp3 xp vbp ps avdd sg13_lv_pmos w=10u l=8u ; twin of xpp1

* source into xn
xpn1 xn vbp ps avdd sg13_lv_pmos w=10u l=8u ; matches xpp1, balances the two sides
xpn2 xn vbp ps avdd sg13_lv_pmos w=10u l=8u ; twin of xpn1
xpn3 xn vbp ps avdd sg13_lv_pmos w=10u l=8u ; twin of xpn1

* tail
xt1 tail ib ns avss sg13_lv_nmos w=8u l=8u ; six units against the two of xnr give 3:1, i_d = 60 ua
xt2 tail ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt3 tail ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt4 tail ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt5 tail ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1
xt6 tail ib ns avss sg13_lv_nmos w=8u l=8u ; twin of xt1

* steering
xsp xp gp tail avss sg13_lv_nmos w=8u l=0.13u ; short for speed, wide so the tail sits just below xp
xsn xn gn tail avss sg13_lv_nmos w=8u l=0.13u ; twin of xsp

* switch drivers
* nand gates hold both switches on until steer rises, so the tail runs and settles from en on
xdpp gp db avdd avdd sg13_lv_pmos w=2u l=0.13u ; strong rise and weak fall make the switches overlap at the crossing
xdpn gp db dps avss sg13_lv_nmos w=0.6u l=0.13u ; narrow, with xdps it gives gp a weak fall; at 0.4 um the xp current crossed on the slow tail of that fall and moved 5.7 ps with overdrive at ss, 1.32 v, -40 c, wcs
xdps dps steer avss avss sg13_lv_nmos w=1.2u l=0.13u ; wide series switch, static while converting
xdpq gp steer avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small, only holds gp high before steer
xdnp gn d avdd avdd sg13_lv_pmos w=2u l=0.13u ; matches xdpp
xdnn gn d dns avss sg13_lv_nmos w=0.6u l=0.13u ; matches xdpn
xdns dns steer avss avss sg13_lv_nmos w=1.2u l=0.13u ; matches xdps
xdnq gn steer avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; matches xdpq

* estimated wiring
cw1 ib avss 5f
cw2 vbp avss 5f
cw5 tail avss 3f

.ends dac
