* The cells of bench noise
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
* bias
.subckt bias vref en ib_amp ib_cmfb ib_dac ib_eld gate feedback reference tail avdd avss
.ends
* dac
.subckt dac xp xn d db ib en steer avdd avss
.ends
