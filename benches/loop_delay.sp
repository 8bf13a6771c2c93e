loop delay from the clock pin to the dac output current

.param overdrive=0.001
.param swing=0.1

* supplies
vcmp vddc 0 {vdd}
vdac vddd 0 {vdd}
veld vdde 0 {vdd}
vcm vcm 0 {vicm}
vov ovn 0 {overdrive}
ven enin 0 {vdd}
ren enin en 1k

* clock at the macro pin
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* amplifier output stand-in, sign alternates every cycle while clk is high
* the first three cycles take a wide input, so the decisions start in step with it
vop opsrc 0 pwl
+ 0 {0.5+0.1/2} 7n {0.5+0.1/2} 7.1n {0.5-0.1/2} 27n {0.5-0.1/2}
+ 27.1n {0.5+0.1/2} 47n {0.5+0.1/2} 47.1n {0.5-swing/2} 67n {0.5-swing/2}
+ 67.1n {0.5+swing/2} 87n {0.5+swing/2} 87.1n {0.5-swing/2} 107n {0.5-swing/2}
+ 107.1n {0.5+swing/2} 127n {0.5+swing/2} 127.1n {0.5-swing/2} 147n {0.5-swing/2}
+ 147.1n {0.5+swing/2} 167n {0.5+swing/2} 167.1n {0.5-swing/2} 187n {0.5-swing/2}
+ 187.1n {0.5+swing/2} 207n {0.5+swing/2} 207.1n {0.5-swing/2} 227n {0.5-swing/2}
+ 227.1n {0.5+swing/2}
von onsrc 0 pwl
+ 0 {0.5-0.1/2} 7n {0.5-0.1/2} 7.1n {0.5+0.1/2} 27n {0.5+0.1/2}
+ 27.1n {0.5-0.1/2} 47n {0.5-0.1/2} 47.1n {0.5+swing/2} 67n {0.5+swing/2}
+ 67.1n {0.5-swing/2} 87n {0.5-swing/2} 87.1n {0.5+swing/2} 107n {0.5+swing/2}
+ 107.1n {0.5-swing/2} 127n {0.5-swing/2} 127.1n {0.5+swing/2} 147n {0.5+swing/2}
+ 147.1n {0.5-swing/2} 167n {0.5-swing/2} 167.1n {0.5+swing/2} 187n {0.5+swing/2}
+ 187.1n {0.5-swing/2} 207n {0.5-swing/2} 207.1n {0.5+swing/2} 227n {0.5+swing/2}
+ 227.1n {0.5-swing/2}
rop opsrc op 300
ron onsrc on 300

* bias currents: the eld's 10 ua sink from a kit nmos mirror fed from a resistor, the dac's 20 ua
* source from a kit pmos mirror fed the same way, both on their own supply so that the dac's
* supply current is its own
vbs vbsup 0 {vdd}
xrb vbsup bref 0 rppd w=0.5u l=140u
xnb bref bref 0 0 sg13_lv_nmos w=2u l=2u
xne ibe bref 0 0 sg13_lv_nmos w=2u l=2u
xrbp pref 0 0 rppd w=0.5u l=140u
xpb pref pref vbsup vbsup sg13_lv_pmos w=2u l=2u
xpd ibd pref vbsup vbsup sg13_lv_pmos w=4u l=2u

* devices under test
xeld op on sp sn d db ibe en vdde 0 eld
xcmp sp sn clk en d db dout vddc 0 comparator
xdac xpd xnd d db ibd en en vddd 0 dac
cdout dout 0 50f ; macro pin load

* ammeters in the dac outputs
vmp xpd xp 0
vmn xnd xn 0

* virtual-ground network per side: r1 to the input, rcm to avss, c1 and c2 to a quiet node
xr1p vcm xp 0 rppd w=2u l=77u
xr1n vcm xn 0 rppd w=2u l=77u
xrcp xp 0 0 rppd w=2u l=108u
xrcn xn 0 0 rppd w=2u l=108u
xc1p xp 0 cap_cmim w=71.1u l=71.1u
xc2p xp 0 cap_cmim w=71.1u l=71.1u
xc1n xn 0 cap_cmim w=71.1u l=71.1u
xc2n xn 0 cap_cmim w=71.1u l=71.1u

.options method=gear reltol=1e-4
.save v(ovn) v(clk) v(sp) v(sn) i(vmp) i(vcmp) i(vdac) i(veld) v(vddc)

.control
set num_threads=1
set ok = 1

* the eld step seen at the comparator, with a wide input
alterparam swing = 0.1
reset
tran 10p 245n
linearize
let dt = time[1] - time[0]
let vh = v(vddc)[0] / 2
let ov = v(ovn)[0]
set dt = "$&dt"
set vh = "$&vh"
set ov = "$&ov"
let acc = 0
let n = 4
while n <= 11
  let kpre = floor((1.7e-9 + n * 20e-9) / dt)
  let sgn = 1 - 2 * (n - 2 * floor(n / 2))
  let acc = acc + sgn * (v(sp)[kpre] - v(sn)[kpre])
  let n = n + 1
end
let seen = acc / 8
set wide = "$&seen"
let kstep = seen - 0.1
let kmv = kstep * 1e3
echo "eld step at the comparator through the 300 ohm stand-in: $&kmv mV"

* the stand-in cancels the eld step; the eld sources load the input a little,
* so the 100 mV run also gives the gain, and the small overdrive is set from both runs
foreach target 0.1 $ov
  if $target = 0.1
    let sw = 0.1 - kstep
    set first = "$&sw"
  else
    let gain = ($wide - $near) / (0.1 - $first)
    let sw = $first + ($target - $near) / gain
  end
  alterparam swing = $&sw
  reset
  tran 10p 245n
  linearize
  let worst = 0
  let best = 1
  let acc = 0
  let n = 4
  while n <= 11
    let tedge = 2.05e-9 + n * 20e-9
    let k0 = floor((tedge - 0.3e-9) / $dt)
    let wc = v(clk)[k0, k0 + 60]
    let j = length(wc) * mean(wc lt $vh)
    let tclk = time[k0 + j - 1] + $dt * (wc[j - 1] - $vh) / (wc[j - 1] - wc[j])
    let k1 = k0 + j
    let wi = i(vmp)[k1, k1 + 500]
    let m = length(wi) * mean((wi * wi[0]) gt 0)
    let tx = time[k1 + m - 1] + $dt * wi[m - 1] / (wi[m - 1] - wi[m])
    if m >= length(wi)
      set ok = 0
    end
    if j >= length(wc)
      set ok = 0
    end
    let kpre = floor((1.7e-9 + n * 20e-9) / $dt)
    let sgn = 1 - 2 * (n - 2 * floor(n / 2))
    let acc = acc + sgn * (v(sp)[kpre] - v(sn)[kpre])
    let dly = tx - tclk
    if dly > worst
      let worst = dly
    end
    if dly < best
      let best = dly
    end
    let n = n + 1
  end
  let seen = acc / 8
  if abs(seen - $target) > 0.2 * $target
    set ok = 0
  end
  let worst_ns = worst * 1e9
  let best_ns = best * 1e9
  let seen_mv = seen * 1e3
  echo "overdrive $target V: delay from $&best_ns to $&worst_ns ns, input seen $&seen_mv mV"
  if $target = 0.1
    set near = "$&seen"
    set delay_wide = "$&worst_ns"
  else
    set delay_small = "$&worst_ns"
  end
end
echo "delay at 100 mV overdrive, worst edge: $delay_wide ns"

* supply power over the last two cycles
let ka = floor(182e-9 / $dt)
let kb = floor(222e-9 / $dt)
let pcmp = -mean(i(vcmp)[ka, kb]) * $vh * 2e3
let pdac = -mean(i(vdac)[ka, kb]) * $vh * 2e3
let peld = -mean(i(veld)[ka, kb]) * $vh * 2e3
echo "supply power in mW: comparator $&pcmp, dac $&pdac, eld $&peld"

if $ok = 1
  echo "delay_ns = $delay_small"
  let spread = abs($delay_small - $delay_wide) * 1e3
  echo "spread_ps = $&spread"
else
  echo "a measure failed or the overdrive was off, no figure"
end
.endc

.end
