.subckt sabnet vinp vinn xp xn op on rst avdd avss

* input resistors
xr1p vinp xp avss rppd w=2u l=77u ; r1 unit, 9.99 kohm, full scale rests on its ratio to r_b
xr1n vinn xn avss rppd w=2u l=77u ; matches xr1p

* common-mode resistors
* one r1 unit plus a 4 kohm part unit puts the virtual grounds at 0.35 v from a 0.6 v input
xrcmp1 xp cmp avss rppd w=2u l=77u ; r1 unit, so rcm tracks r1 in the divider
xrcmp2 cmp avss avss rppd w=2u l=30.6u ; 4 kohm part unit, rcm of 14 kohm gives 0.35 v
xrcmn1 xn cmn avss rppd w=2u l=77u ; matches xrcmp1
xrcmn2 cmn avss avss rppd w=2u l=30.6u ; matches xrcmp2

* integrating capacitors c1, two 3.8 pf units each
* bottom plates sit on the amplifier outputs
xc1pa xp on cap_cmim w=50.28u l=50.28u ; 3.8 pf, half of the 7.6 pf c1
xc1pb xp on cap_cmim w=50.28u l=50.28u ; twin of xc1pa
xc1na xn op cap_cmim w=50.28u l=50.28u ; matches xc1pa
xc1nb xn op cap_cmim w=50.28u l=50.28u ; matches xc1pa

* zero branch r2 and c2
xr2p xp zp avss rppd w=2u l=35.3u ; 4.6 kohm r2, places the loop zero with c2
xc2pa zp op cap_cmim w=50.28u l=50.28u ; same unit as xc1pa, c2 must match c1 for the cancellation
xc2pb zp op cap_cmim w=50.28u l=50.28u ; matches xc2pa
xr2n xn zn avss rppd w=2u l=35.3u ; matches xr2p
xc2na zn on cap_cmim w=50.28u l=50.28u ; matches xc2pa
xc2nb zn on cap_cmim w=50.28u l=50.28u ; matches xc2pa

* reset drive
xmrstp rstb rst avdd avdd sg13_lv_pmos w=2u l=0.13u ; small inverter, reset changes only on power-down and start-up
xmrstn rstb rst avss avss sg13_lv_nmos w=1u l=0.13u ; half of xmrstp, the nmos is the stronger device

* reset switches
xmsox op rst on avss sg13_lv_nmos w=40u l=0.13u ng=10 ; wide, so the running amplifier leaves under 50 mv across it
xmsoy op rstb on avdd sg13_lv_pmos w=80u l=0.13u ng=20 ; twice xmsox to make up for the weaker pmos
xmsxx xp rst xn avss sg13_lv_nmos w=8u l=0.13u ng=2 ; a fifth of xmsox, the x nodes see no amplifier drive
xmsxy xp rstb xn avdd sg13_lv_pmos w=16u l=0.13u ng=4 ; twice xmsxx to make up for the weaker pmos

.ends sabnet
