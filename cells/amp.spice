.subckt amp xp xn op on cmc ib en avdd avss

* enable
xmeninp enb en avdd avdd sg13_lv_pmos w=1u l=0.13u ; small inverter, enb only drives three 1 um pull-down gates
xmeninn enb en avss avss sg13_lv_nmos w=0.5u l=0.13u ; half of xmeninp, the nmos is the stronger device

* bias reference
xmbias ib ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; 10 ua reference unit, l matches every pmos mirror

* cascode bias
xmcassrc vcas ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; matches xmbias, its 10 ua sets the drop across xrcas
xmcasbias vcasd vcasd src avss sg13_lv_nmos w=4u l=0.3u ; same density as the cascodes
xrcas vcas vcasd avss rppd w=2u l=116u ; 15 kohm from a copy of ib leaves 0.15 v across the output nmos at every corner

* bleed bias
xmbleedsrc nbleed ib avdd avdd sg13_lv_pmos w=10u l=0.5u ng=4 ; matches xmbias, 10 ua into the bleed diode
xmbleedbias nbleed nbleed src avss sg13_lv_nmos w=4u l=6u ; bleed reference at the sink length, xmbleedp is 4.8 times wider

* input stage
xmtail tail ib avdd avdd sg13_lv_pmos w=200u l=0.5u ng=80 ; 16 units, 160 ua
xminp d1 xp tail tail sg13_lv_pmos w=160u l=0.5u ng=64 ; wide pair in weak inversion fits 0.35 v inputs at 1.08 v, area sets the offset
xminn d2 xn tail tail sg13_lv_pmos w=160u l=0.5u ng=64 ; twin of xminp
xmloadp d1 mid src avss sg13_lv_nmos w=20u l=1u ng=4 ; carries 40 % of the pair current, so its offset weighs less
xmloadn d2 mid src avss sg13_lv_nmos w=20u l=1u ng=4 ; matches xmloadp
xmbleedp d1 nbleed src avss sg13_lv_nmos w=24u l=6u ng=4 ; long strong-inversion sinks take the other 48 ua with little gm
xmbleedn d2 nbleed src avss sg13_lv_nmos w=24u l=6u ng=4 ; matches xmbleedp
xrmidp d1 mid avss rppd w=1u l=155u ; 40 kohm sets the first-stage differential gain
xrmidn d2 mid avss rppd w=1u l=155u ; matches xrmidp
* mid carries the load and replica gates, so with the drawn wiring the first stage's common-mode
* loop rang near 25 mhz at cold; 50 ff across each resistor damps it and costs 1 % of bandwidth
xcdp d1 mid cap_cmim w=5.8u l=5.8u ; 50 ff, the zero sits at 80 mhz, above the loop's crossing
xcdn d2 mid cap_cmim w=5.8u l=5.8u ; matches xcdp

* output stage
xmoutp casp d1 src avss sg13_lv_nmos w=230u l=1u ng=46 ; 12 loads, about 340 ua
xmoutn casn d2 src avss sg13_lv_nmos w=230u l=1u ng=46 ; matches xmoutp
xmcasp op vcas casp avss sg13_lv_nmos w=170u l=0.3u ng=34 ; the nmos alone gives a gain near 30, the cascode lifts the output stage to about 90
xmcasn on vcas casn avss sg13_lv_nmos w=170u l=0.3u ng=34 ; matches xmcasp
xmsrcp op gfp avdd avdd sg13_lv_pmos w=360u l=0.5u ng=144 ; 8.5 times the replica diode
xmsrcn on gfn avdd avdd sg13_lv_pmos w=360u l=0.5u ng=144 ; matches xmsrcp
xmcmp op cmc avdd avdd sg13_lv_pmos w=30u l=0.5u ng=12 ; common-mode trim, three times the cmfb load, 15 % of the output current as before the output stage grew
xmcmn on cmc avdd avdd sg13_lv_pmos w=30u l=0.5u ng=12 ; matches xmcmp

* miller compensation
xccp d1 op cap_cmim w=6u l=6u ; 0.06 pf with the drawn wiring beside it, the feed-forward carries the rest of the compensation
xccn d2 on cap_cmim w=6u l=6u ; matches xccp

* output source bias
* a tenth-scale replica of the output nmos feeds the source diode, so the sources track the sinks
* over corners and the common-mode loop only trims the remaining 15 %
xmrep vrepc mid src avss sg13_lv_nmos w=23u l=1u ng=5 ; a tenth of xmoutp, gated by the first-stage common mode
xmrepc vbp vcas vrepc avss sg13_lv_nmos w=17u l=0.3u ng=4 ; a tenth of xmcasp, so xmrep sees the drain voltage of xmoutp
xmrepd vbp vbp avdd avdd sg13_lv_pmos w=42.5u l=0.5u ng=17 ; diode with the xmsrcp length and 2.5 um fingers, so the ratio holds

* feed-forward to the output sources
* the opposite input reaches each source gate through cff, and rb carries the replica bias
xcffp gfp xn cap_cmim w=60u l=60u ; 5.4 pf against the 0.9 pf source gate passes 86 % of the input
xcffn gfn xp cap_cmim w=60u l=60u ; matches xcffp
xrbp vbp gfp avss rppd w=0.5u l=393u ; 200 kohm puts the coupling corner near 130 khz
xrbn vbp gfn avss rppd w=0.5u l=393u ; matches xrbp

* power-down
xmpuib ib en avdd avdd sg13_lv_pmos w=1u l=0.13u ; small pull-up, it only holds its node at avdd in power-down
xmpuvbp vbp en avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xmpuib
xmpugp gfp en avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xmpuib
xmpugn gfn en avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xmpuib
* the outputs are pulled up as well, because the wide sources would otherwise leak into the network
* capacitors for tens of microseconds
xmpuop op en avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xmpuib
xmpuon on en avdd avdd sg13_lv_pmos w=1u l=0.13u ; matches xmpuib
xmpdmid mid enb src avss sg13_lv_nmos w=1u l=0.13u ; small pull-down, ends on src behind both switches
xmpdcas vcas enb src avss sg13_lv_nmos w=1u l=0.13u ; matches xmpdmid
xmpdbleed nbleed enb src avss sg13_lv_nmos w=1u l=0.13u ; matches xmpdmid
* every nmos shares one switched source node, so the switch drop does not upset the mirrors,
* and the pull-downs end on it too, so every path to avss crosses both switches
xmsa src en sw avss sg13_lv_nmos w=50u l=0.13u ng=10 ; short and wide, carries every nmos current with a small drop
xmsb sw en avss avss sg13_lv_nmos w=50u l=0.13u ng=10 ; matches xmsa, two in series cut the fast-corner leak

.ends amp
