.subckt eld op on sp sn d db ib en avdd avss

* summing resistors and capacitors
xr3p op sp avss rppd w=1u l=6.9u ; 1.85 kohm gives the 37 mv step with the 20 ua tail
xr3n on sn avss rppd w=1u l=6.9u ; matches xr3p
xcsp sp avss cap_cmim w=9u l=9u ; 120 ff with the comparator input keeps the pole above 400 mhz with wcs passives
xcsn sn avss cap_cmim w=9u l=9u ; matches xcsp

* enable
xenp enb en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ; small, en is static while converting
xenn enb en avss avss sg13_lv_nmos w=0.3u l=0.13u ; small like xenp

* power-down switches
xswp1 ps1 enb avdd avdd sg13_lv_pmos w=10u l=0.13u ng=2 ; two short switches in series for leakage, wide for headroom
xswp2 ps enb ps1 avdd sg13_lv_pmos w=10u l=0.13u ng=2 ; series twin of xswp1
xswn1 ns1 en avss avss sg13_lv_nmos w=4u l=0.13u ; nmos stack for leakage, wide for the tail headroom
xswn2 ns en ns1 avss sg13_lv_nmos w=4u l=0.13u ; series twin of xswn1
xoffp ib en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ; small, only pulls ib to avdd in power-down
xoffn vbn enb avss avss sg13_lv_nmos w=0.3u l=0.13u ; small, only pulls vbn to avss in power-down

* reference at the ib pin
xmp0 ib ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; wide to keep the pin above 0.5 v at 1.08 v

* sources into sp and sn
xpsp sp ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; matches xmp0, 1:1 copy of the 10 ua reference
xpsn sn ib ps avdd sg13_lv_pmos w=20u l=1u ng=2 ; matches xpsp

* nmos reference at half current
xmp1 vbn ib ps avdd sg13_lv_pmos w=10u l=1u ; half of xmp0 for the 5 ua nmos reference
xnr vbn vbn ns avss sg13_lv_nmos w=2u l=2u ; long l for matching and output resistance, unit of the tail

* tail
xt1 tail vbn ns avss sg13_lv_nmos w=2u l=2u ; one xnr unit, four make the 20 ua tail
xt2 tail vbn ns avss sg13_lv_nmos w=2u l=2u ; matches xt1
xt3 tail vbn ns avss sg13_lv_nmos w=2u l=2u ; matches xt1
xt4 tail vbn ns avss sg13_lv_nmos w=2u l=2u ; matches xt1

* steering
xsp sp gp tail avss sg13_lv_nmos w=0.5u l=0.13u ; small to keep the tail node capacitance off the selected side
xsn sn gn tail avss sg13_lv_nmos w=0.5u l=0.13u ; matches xsp

* switch drivers
xdpp gp db avdd avdd sg13_lv_pmos w=1u l=0.13u ; strong rise and weak fall keep the tail from opening
xdpn gp db avss avss sg13_lv_nmos w=0.3u l=0.13u ; weak fall, pairs with xdpp
xdnp gn d avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xdpp
xdnn gn d avss avss sg13_lv_nmos w=0.3u l=0.13u ; matches xdpn

* estimated wiring
cw1 ib avss 5f
cw2 vbn avss 3f
cw3 tail avss 2f

.ends eld
