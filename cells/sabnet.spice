.subckt sabnet vinp vinn xp xn op on rst avdd avss

* input resistors
xr1p vinp xp avss rppd w=2u l=77u
xr1n vinn xn avss rppd w=2u l=77u

* common-mode resistors
* one r1 unit plus a 4 kohm part unit puts the virtual grounds at 0.35 v from a 0.6 v input
xrcmp1 xp cmp avss rppd w=2u l=77u
xrcmp2 cmp avss avss rppd w=2u l=30.6u
xrcmn1 xn cmn avss rppd w=2u l=77u
xrcmn2 cmn avss avss rppd w=2u l=30.6u

* integrating capacitors c1, two 3.8 pf units each
* bottom plates sit on the amplifier outputs
xc1pa xp on cap_cmim w=50.28u l=50.28u
xc1pb xp on cap_cmim w=50.28u l=50.28u
xc1na xn op cap_cmim w=50.28u l=50.28u
xc1nb xn op cap_cmim w=50.28u l=50.28u

* zero branch r2 and c2
xr2p xp zp avss rppd w=2u l=35.3u
xc2pa zp op cap_cmim w=50.28u l=50.28u
xc2pb zp op cap_cmim w=50.28u l=50.28u
xr2n xn zn avss rppd w=2u l=35.3u
xc2na zn on cap_cmim w=50.28u l=50.28u
xc2nb zn on cap_cmim w=50.28u l=50.28u

* reset drive
xmrstp rstb rst avdd avdd sg13_lv_pmos w=2u l=0.13u
xmrstn rstb rst avss avss sg13_lv_nmos w=1u l=0.13u

* reset switches
xmsox op rst on avss sg13_lv_nmos w=40u l=0.13u ng=10 ; wide, so the running amplifier leaves under 50 mv across it
xmsoy op rstb on avdd sg13_lv_pmos w=80u l=0.13u ng=20
xmsxx xp rst xn avss sg13_lv_nmos w=8u l=0.13u ng=2
xmsxy xp rstb xn avdd sg13_lv_pmos w=16u l=0.13u ng=4

* estimated wiring
cwop op avss 10f
cwon on avss 10f
cwxp xp avss 5f
cwxn xn avss 5f
.ends sabnet
