dc full scale of the dac, the pin currents with the virtual grounds held by sources
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vss avss 0 0

ven enable 0 {vdd}
ren enable en 1k
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p

* one copy of the chain per state, so that a single operating point holds all six
* and no state can read the values of another
.subckt chain vref en d db xp xn avdd avss
xbias vref en ib_amp ib_cmfb ib_dac ib_eld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail en avdd avss biasamp
xdac xp xn d db ib_dac en en avdd avss dac
* the other bias outputs sink into a level that keeps their cascodes saturated
vload_amp ib_amp avss 0.6
vload_cmfb ib_cmfb avss 0.6
vload_eld ib_eld avss 0.6
.ends chain

* decision levels
vd_high dhigh_s 0 {vdd}
rd_high dhigh_s dhigh 1k
vd_low dlow_s 0 0
rd_low dlow_s dlow 1k

* virtual grounds, both sides at the same level
vxp_30_high xp_30_high 0 0.30
vxn_30_high xn_30_high 0 0.30
vxp_30_low xp_30_low 0 0.30
vxn_30_low xn_30_low 0 0.30
vxp_35_high xp_35_high 0 0.35
vxn_35_high xn_35_high 0 0.35
vxp_35_low xp_35_low 0 0.35
vxn_35_low xn_35_low 0 0.35
vxp_40_high xp_40_high 0 0.40
vxn_40_high xn_40_high 0 0.40
vxp_40_low xp_40_low 0 0.40
vxn_40_low xn_40_low 0 0.40

xchain_30_high vref en dhigh dlow xp_30_high xn_30_high avdd avss chain
xchain_30_low vref en dlow dhigh xp_30_low xn_30_low avdd avss chain
xchain_35_high vref en dhigh dlow xp_35_high xn_35_high avdd avss chain
xchain_35_low vref en dlow dhigh xp_35_low xn_35_low avdd avss chain
xchain_40_high vref en dhigh dlow xp_40_high xn_40_high avdd avss chain
xchain_40_low vref en dlow dhigh xp_40_low xn_40_low avdd avss chain

* r1 at the corner, one unit with 0.1 v across it, as each unit of the bias resistor sees
vr1 r1_top 0 0.1
xr1 r1_top 0 avss rppd w=2u l=77u

.control
set num_threads=1
op
* lines 'level decision i_xp i_xn', the current flowing from each node into its source;
* unlet first, so a missing value prints an empty field
unlet volts amps reference
let volts = v(r1_top)
let amps = -i(vr1)
let reference = v(vref_s)
echo "r1 $&volts $&amps" > fullscale.txt
echo "vref $&reference" >> fullscale.txt
foreach level 30 35 40
  foreach decision high low
    unlet volts_xp current_xp current_xn
    let volts_xp = v(xp_{$level}_{$decision})
    let current_xp = i(vxp_{$level}_{$decision})
    let current_xn = i(vxn_{$level}_{$decision})
    echo "$&volts_xp $decision $&current_xp $&current_xn" >> fullscale.txt
  end
end
.endc
.end
