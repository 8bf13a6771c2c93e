saturation margin of the reference chain, v_ds less v_dsat of each device that sets or carries the dac's current
.options method=gear reltol=1e-4

.include $ROOT/benches/converting.inc

.control
set num_threads=1
op
* the bias amplifier, the pass device, its cascode, the dac copy and its cascode, the amplifier's tail
set chain = ( n.xbias.xmp1.nsg13_lv_pmos n.xbias.xmp1c.nsg13_lv_pmos n.xbias.xmp4a.nsg13_lv_pmos n.xbias.xmp4b.nsg13_lv_pmos )
set chain = ( $chain n.xbias.xmp4c.nsg13_lv_pmos n.xbias.xmne1.nsg13_lv_nmos )
* every signal device of the bias amplifier
set chain = ( $chain n.xbiasamp.xmpd.nsg13_lv_pmos n.xbiasamp.xmpt1.nsg13_lv_pmos n.xbiasamp.xmpt2.nsg13_lv_pmos )
set chain = ( $chain n.xbiasamp.xmpk.nsg13_lv_pmos n.xbiasamp.xmnk.nsg13_lv_nmos n.xbiasamp.xmpa.nsg13_lv_pmos )
set chain = ( $chain n.xbiasamp.xmpb.nsg13_lv_pmos n.xbiasamp.xmsa.nsg13_lv_nmos n.xbiasamp.xmsb.nsg13_lv_nmos n.xbiasamp.xmca.nsg13_lv_nmos )
set chain = ( $chain n.xbiasamp.xmcb.nsg13_lv_nmos n.xbiasamp.xmla.nsg13_lv_pmos n.xbiasamp.xmlb.nsg13_lv_pmos )
* the dac's diode, tail, source gate chain and constant sources
set chain = ( $chain n.xdac.xnr1.nsg13_lv_nmos n.xdac.xnr2.nsg13_lv_nmos n.xdac.xt1.nsg13_lv_nmos n.xdac.xt2.nsg13_lv_nmos )
set chain = ( $chain n.xdac.xt3.nsg13_lv_nmos n.xdac.xt4.nsg13_lv_nmos n.xdac.xt5.nsg13_lv_nmos n.xdac.xt6.nsg13_lv_nmos )
set chain = ( $chain n.xdac.xns1.nsg13_lv_nmos n.xdac.xns2.nsg13_lv_nmos n.xdac.xns3.nsg13_lv_nmos n.xdac.xnl.nsg13_lv_nmos )
set chain = ( $chain n.xdac.xmsd1.nsg13_lv_pmos n.xdac.xmsd2.nsg13_lv_pmos n.xdac.xmsd3.nsg13_lv_pmos n.xdac.xmsd4.nsg13_lv_pmos )
set chain = ( $chain n.xdac.xpp1.nsg13_lv_pmos n.xdac.xpp2.nsg13_lv_pmos n.xdac.xpp3.nsg13_lv_pmos n.xdac.xpn1.nsg13_lv_pmos )
set chain = ( $chain n.xdac.xpn2.nsg13_lv_pmos n.xdac.xpn3.nsg13_lv_pmos )
* drain-source and saturation voltages go to a file, since a 'name = value' line in the output would
* be a figure; unlet first, so that a device that is missing prints empty fields
foreach device $chain
  unlet vds
  unlet vdss
  let vds = @{$device}[vds]
  let vdss = @{$device}[vdss]
  echo "$device $&vds $&vdss" >> saturation.txt
end
.endc
.end
