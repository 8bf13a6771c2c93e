.subckt cmfb op on cmc ib en avdd avss

* enable
xmeninp enb en avdd avdd sg13_lv_pmos w=1u l=0.13u
xmeninn enb en avss avss sg13_lv_nmos w=0.5u l=0.13u

* bias
xmbias ib ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4
xmrefsrc vref ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4
xmtailsrc nbias ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4
xmnbias nbias nbias src0 avss sg13_lv_nmos w=8u l=1u ng=2

* reference
* five r1 units and a 3 kohm part unit carry a copy of ib, so the 0.55 v reference tracks vref
* through a resistor ratio
xrref1 vref ref1 avss rppd w=2u l=77u
xrref2 ref1 ref2 avss rppd w=2u l=77u
xrref3 ref2 ref3 avss rppd w=2u l=77u
xrref4 ref3 ref4 avss rppd w=2u l=77u
xrref5 ref4 ref5 avss rppd w=2u l=77u
xrref6 ref5 src3 avss rppd w=2u l=23u

* sense
xrsensep op sense avss rppd w=0.5u l=393u
xrsensen on sense avss rppd w=0.5u l=393u
xcsensep sense op cap_cmim w=8u l=8u
xcsensen sense on cap_cmim w=8u l=8u

* error amplifier
xmtail tail nbias src0 avss sg13_lv_nmos w=40u l=1u ng=10 ; 50 ua
xmsense nsense sense tail avss sg13_lv_nmos w=20u l=0.5u ng=8
xmref cmc vref tail avss sg13_lv_nmos w=20u l=0.5u ng=8
xmldsense nsense nsense avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4
xmldref cmc nsense avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4

* power-down
xmpuib ib en avdd avdd sg13_lv_pmos w=1u l=0.13u
xmpucmc cmc en avdd avdd sg13_lv_pmos w=1u l=0.13u
xmpdn nbias enb src0 avss sg13_lv_nmos w=1u l=0.13u
xms0a src0 en sw0 avss sg13_lv_nmos w=10u l=0.13u ng=2
xms0b sw0 en avss avss sg13_lv_nmos w=10u l=0.13u ng=2
xms3a src3 en sw3 avss sg13_lv_nmos w=2u l=0.13u
xms3b sw3 en avss avss sg13_lv_nmos w=2u l=0.13u

* estimated wiring
cwsense sense avss 5f
cwcmc cmc avss 10f
.ends cmfb
