.subckt cmfb op on cmc ib en avdd avss

* enable
xmeninp enb en avdd avdd sg13_lv_pmos w=1u l=0.13u ; small inverter, enb only drives the xmpdn gate
xmeninn enb en avss avss sg13_lv_nmos w=0.5u l=0.13u ; half of xmeninp, the nmos is the stronger device

* bias
xmbias ib ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; 10 ua ib diode, the unit both copies mirror
xmrefsrc vref ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; matches xmbias, 10 ua into the reference string
xmtailsrc nbias ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; matches xmbias, 10 ua into the tail diode
xmnbias nbias nbias src0 avss sg13_lv_nmos w=8u l=1u ng=2 ; tail reference, xmtail is five times wider at the same l

* reference
* five r1 units and a 3 kohm part unit carry a copy of ib, so the 0.55 v reference tracks vref
* through a resistor ratio
xrref1 vref ref1 avss rppd w=2u l=77u ; r1 unit, 9.99 kohm, same unit as r_b in the bias
xrref2 ref1 ref2 avss rppd w=2u l=77u ; matches xrref1
xrref3 ref2 ref3 avss rppd w=2u l=77u ; matches xrref1
xrref4 ref3 ref4 avss rppd w=2u l=77u ; matches xrref1
xrref5 ref4 ref5 avss rppd w=2u l=77u ; matches xrref1
xrref6 ref5 src3 avss rppd w=2u l=23u ; 3 kohm part unit completes the 0.55 v level

* sense
xrsensep op sense avss rppd w=0.5u l=393u ; 200 kohm keeps the sense a light load on op
xrsensen on sense avss rppd w=0.5u l=393u ; matches xrsensep
xcsensep sense op cap_cmim w=8u l=8u ; 0.1 pf across xrsensep passes fast common-mode steps to the gate
xcsensen sense on cap_cmim w=8u l=8u ; matches xcsensep

* error amplifier
xmtail tail nbias src0 avss sg13_lv_nmos w=40u l=1u ng=10 ; 50 ua
xmsense nsense sense tail avss sg13_lv_nmos w=20u l=0.5u ng=8 ; 25 ua each, nmos input suits the 0.5 v output common mode
xmref cmc vref tail avss sg13_lv_nmos w=20u l=0.5u ng=8 ; twin of xmsense, compares vref with the sense node
xmldsense nsense nsense avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; diode side of the mirror load, same unit as xmbias
xmldref cmc nsense avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; matches xmldsense, the mirror drives cmc single-ended

* power-down
xmpuib ib en avdd avdd sg13_lv_pmos w=1u l=0.13u ; small pull-up, it only holds its node at avdd in power-down
xmpucmc cmc en avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xmpuib, cmc high turns off the amp trim sources
xmpdn nbias enb src0 avss sg13_lv_nmos w=1u l=0.13u ; small pull-down, ends on src0 behind both switches
xms0a src0 en sw0 avss sg13_lv_nmos w=10u l=0.13u ng=2 ; short, wide enough for the 60 ua of tail and bias
xms0b sw0 en avss avss sg13_lv_nmos w=10u l=0.13u ng=2 ; matches xms0a, two in series cut the fast-corner leak
xms3a src3 en sw3 avss sg13_lv_nmos w=2u l=0.13u ; short and narrow, carries only the 10 ua string current
xms3b sw3 en avss avss sg13_lv_nmos w=2u l=0.13u ; matches xms3a, two in series cut the fast-corner leak

.ends cmfb
