* The cells of bench model
* amp, extracted by the project
* amp
.subckt amp xp xn op on cmc ib en avdd avss
.ends
* cmfb, extracted by the project
* cmfb
.subckt cmfb op on cmc ib en avdd avss
.ends
* sabnet, extracted by the project
* sabnet
.subckt sabnet vinp vinn xp xn op on rst avdd avss
.ends
* comparator
.subckt comparator sp sn clk en d db dout avdd avss
xtail ts gclk avss avss sg13_lv_nmos w=8u l=0.13u ng=2 ; short and wide
xip om1 sp ts avss sg13_lv_nmos w=8u l=0.3u ng=2 ; input pair
xin op1 sn ts avss sg13_lv_nmos w=8u l=0.3u ng=2 ; matches xip
xcn1 om op om1 avss sg13_lv_nmos w=2u l=0.3u
.ends comparator
