model clock edge to dac switching at three overdrives
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vdd avdd 0 {vdd}
vcm vcm 0 {vicm}
ven enin 0 {vdd}
ren enin en 1k

* clock at the macro pin
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* amplifier output stand-in, set for each edge 5 ns after the one before
vop opsrc 0 pwl(@drive_p@)
von onsrc 0 pwl(@drive_n@)
rop opsrc op 300
ron onsrc on 300

* bias currents from kit mirrors fed from resistors, as in the loop delay bench
xrb avdd bref 0 rppd w=0.5u l=140u
xnb bref bref 0 0 sg13_lv_nmos w=2u l=2u
xne ibe bref 0 0 sg13_lv_nmos w=2u l=2u
xrbp pref 0 0 rppd w=0.5u l=140u
xpb pref pref avdd avdd sg13_lv_pmos w=2u l=2u
xpd ibd pref avdd avdd sg13_lv_pmos w=4u l=2u

* devices under test
xeld op on sp sn d db ibe en avdd 0 eld
xcmp sp sn clk en d db dout avdd 0 comparator
xdac xpd xnd d db ibd en en avdd 0 dac
cdout dout 0 50f

* ammeters in the dac outputs
vmp xpd xp 0
vmn xnd xn 0

* virtual-ground network per side, as in the loop delay bench
xr1p vcm xp 0 rppd w=2u l=77u
xr1n vcm xn 0 rppd w=2u l=77u
xrcp xp 0 0 rppd w=2u l=108u
xrcn xn 0 0 rppd w=2u l=108u
xc1p xp 0 cap_cmim w=71.1u l=71.1u
xc2p xp 0 cap_cmim w=71.1u l=71.1u
xc1n xn 0 cap_cmim w=71.1u l=71.1u
xc2n xn 0 cap_cmim w=71.1u l=71.1u

* both virtual grounds start at their common mode, because the stand-in network settles with
* about 100 ns from wherever the operating point leaves the held decision
.ic v(xp)=@vx@ v(xn)=@vx@

.control
set num_threads=1
set wr_singlescale
save clk sp sn vmp#branch
tran @step@ @stop@
wrdata @wrdata@ v(clk) v(sp) v(sn) vmp#branch
.endc
.end
