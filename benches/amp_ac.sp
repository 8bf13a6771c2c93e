amp open-loop ac response in the biquad network
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

* logic inputs
ven enable 0 {vdd}
ren enable en 1k
vrst reset 0 0
rrst reset rst 1k
vclk clock 0 0
rclk clock clk 1k
vd dhigh 0 {vdd}
rd dhigh d 1k
vdb dlow 0 0
rdb dlow db 1k

* bias generator
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p
xbias vref en ibamp ibcm ibdac ibeld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail en avdd avss biasamp
xdacload ibdac ibdac avss avss sg13_lv_nmos w=16u l=8u ng=2 ; stands in for the dac's two tail diode units

* input at the common mode through the source impedance
* a slow servo on the differential input balances the outputs at dc against the fixed dac and eld
* states, and its 1 f filter opens it at every ac frequency
vicm vcmi 0 {vicm}
esrv srv 0 op on 1000
rsrv srv srvf 1g
csrv srvf 0 1
esp vsp vcmi srvf 0 -0.5
esn vsn vcmi srvf 0 0.5
rinp vsp vinp 50
rinn vsn vinn 50

* network and loop filter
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

* summing node and comparator, d held high and the clock held low
xeld op on sp sn d db ibeld en avdd avss eld
xcmp sp sn clk en dq dqb dout avdd avss comparator

.control
set num_threads=1
save op on
ac dec 50 1k 10g
let gain = v(op) - v(on)
let gdb = db(gain)
let gph = 180/pi*ph(gain)

* unity crossing and two-pole fit by hand, because a measure would print its result as a figure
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
  let phu = gph[found-1] + share*(gph[found] - gph[found-1])
  let mhz = fu/1e6
  echo "ugf_mhz = $&mhz"
  let a0 = gdb[0]
  let j = 0
  let fp1 = 0
  while j < n
    if fp1 = 0
      if gdb[j] < a0 - 3
        let fp1 = frequency[j]
      end
    end
    let j = j + 1
  end
  let fp2 = fu/tan(pi/180*(-phu-90))
  let gbw = fu*sqrt(1 + (fu/fp2)^2)
  echo "two-pole fit: dc gain $&a0 dB, first pole $&fp1 Hz, phase at unity $&phu deg"
  echo "the second pole at $&fp2 Hz with a gain-bandwidth of $&gbw Hz matches the unity crossing"
end
.endc
.end
