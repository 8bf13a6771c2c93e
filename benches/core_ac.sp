core amplifier open-loop ac response in the drawn network
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* logic inputs
ven enable 0 {vdd}
ren enable en 1k
vrst reset 0 0
rrst reset rst 1k

* bias currents from a kit mirror
* the reference is vref across four r1 units, as in the bias generator, so it follows the passives
vrb rbtop 0 {vref}
xrb1 rbtop rb1 avss rppd w=2u l=77u
xrb2 rb1 rb2 avss rppd w=2u l=77u
xrb3 rb2 rb3 avss rppd w=2u l=77u
xrb4 rb3 rbsense avss rppd w=2u l=77u
vrbsense rbsense 0 0
fref avdd nref vrbsense 1
xmref nref nref avss avss sg13_lv_nmos w=8u l=4u ng=4
xmamp ibamp nref avss avss sg13_lv_nmos w=8u l=4u ng=4
xmcm ibcm nref avss avss sg13_lv_nmos w=8u l=4u ng=4

* input at the common mode through the source impedance
* a slow servo on the differential input balances the outputs at dc, and its 1 f filter opens it
* at every ac frequency
vicm vcmi 0 {vicm}
esrv srv 0 op on 1000
rsrv srv srvf 1g
csrv srvf 0 1
esp vsp vcmi srvf 0 -0.5
esn vsn vcmi srvf 0 0.5
rinp vsp vinp 50
rinn vsn vinn 50

* drawn core
xnet vinp vinn xp xn op on rst avdd avss sabnet
xcmfb op on cmc ibcm en avdd avss cmfb

* open-loop drive
* the virtual grounds are held at ac ground by 1 f and the test signal sits in series with each
* amplifier input, so the outputs carry the loaded open-loop gain
cacp xp 0 1
cacn xn 0 1
vacp ap xp dc 0 ac 0.5
vacn an xn dc 0 ac 0.5 180
xamp ap an op on cmc ibamp en avdd avss amp

* summing node
xr3p op sp avss rppd w=1u l=6.9u
xr3n on sn avss rppd w=1u l=6.9u
xcsp sp avss cap_cmim w=9u l=9u
xcsn sn avss cap_cmim w=9u l=9u

* comparator input, its tail off and its kick capacitors grounded as with the clock low
xip avdd sp ts avss sg13_lv_nmos w=8u l=0.3u ng=2
xin avdd sn ts avss sg13_lv_nmos w=8u l=0.3u ng=2
xit ts avss avss avss sg13_lv_nmos w=4u l=0.13u
xkp sp avss cap_cmim w=1.75u l=1.75u
xkn sn avss cap_cmim w=1.75u l=1.75u
xtp sp scm avss rppd w=0.5u l=193u
xtn sn scm avss rppd w=0.5u l=193u
xtc scm avss cap_cmim w=6u l=6u

* eld sources and steering, parked
xesp sp eldb avdd avdd sg13_lv_pmos w=20u l=1u ng=2
xesn sn eldb avdd avdd sg13_lv_pmos w=20u l=1u ng=2
xeld eldb eldb avdd avdd sg13_lv_pmos w=20u l=1u ng=2
ield eldb avss 10u
xssp sp avss eldt avss sg13_lv_nmos w=0.5u l=0.13u
xssn sn avss eldt avss sg13_lv_nmos w=0.5u l=0.13u

.control
set num_threads=1
save op on
ac dec 50 1k 10g
let gain = v(op) - v(on)
let gdb = db(gain)
let gph = 180/pi*ph(gain)

* highest falling unity crossing, found by hand because a measure would print its result as a figure
let n = length(gdb)
let k = n - 1
let found = 0
while k > 0
  if found = 0
    if gdb[k-1] >= 0
      if gdb[k] < 0
        let found = k
      end
    end
  end
  let k = k - 1
end
if found > 0
  let share = gdb[found-1]/(gdb[found-1] - gdb[found])
  let lf = log10(frequency[found-1]) + share*(log10(frequency[found]) - log10(frequency[found-1]))
  let fu = 10^lf
  let mhz = fu/1e6
  echo "ugf_mhz = $&mhz"
end
.endc
.end
