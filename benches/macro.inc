* solver settings of every whole-macro deck. reltol 5e-4 costs about a quarter more time than 1e-3,
* with which two mismatch samples of the wake run stopped on 'timestep too small' at near-balanced
* comparator decisions. The xspice bridges make ngspice drop trtol to 1, so each deck's control block
* sets xtrtol=5, a little under the analog default of 7, with which one of those samples stopped
* (doc/failures/wake-timestep-too-small.rst)
.options method=gear reltol=5e-4

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
vdvss dvss 0 0

* reference from the chip
vref_source vref_s 0 {vref}
rref vref_s vref 1k
cref vref 0 1p

* clock, first rising edge at 5 ns
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clk_s clk 50

* control
vpd pd_s 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpd pd_s pd 50
vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_s rst_n 50

* input through 50 ohm
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xdut vinp vinn vref clk pd rst_n dout valid avdd avss dvdd dvss alsbiq

* next stage
cdout dout 0 50f
cvalid valid 0 50f
