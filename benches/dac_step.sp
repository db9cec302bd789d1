dac step: transfer gain of the whole top-plate node
.include ../spice/bulquad.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm_in 1k
vrx rxsrc 0 {vcm}
rrx rxsrc rxin 100

* track until 1 us, then hold; the comparator stays in reset
vclki clkisrc 0 pwl(0 0 1u 0 1.001u {vdd})
rclki clkisrc clk_i 50
vlow low 0 0
vhigh high 0 {vdd}

* arm starts low to clear the mixer's sample latch
varm armsrc 0 pwl(0 0 0.2u 0 0.201u {vdd})
rarm armsrc arm 50

* one 16-unit bank on each side in turn
vstepp dp5 0 pwl(0 0 1.5u 0 1.501u {vdd})
vstepn dn5 0 pwl(0 0 2.5u 0 2.501u {vdd})

xdut vdd vss rxin vcm_in vref low clk_i low arm low low low
+ low low low low dp5 low low low low low low low low low dn5 low low low low low cmp_p cmp_n sampled bulquad

.control
save v(xdut.topp) v(xdut.topn) v(vref)
tran 1n 3u 0 10n
meas tran p0 find v(xdut.topp) at=1.45u
meas tran n0 find v(xdut.topn) at=1.45u
meas tran p1 find v(xdut.topp) at=2.45u
meas tran n1 find v(xdut.topn) at=2.45u
meas tran p2 find v(xdut.topp) at=2.95u
meas tran n2 find v(xdut.topn) at=2.95u
meas tran vr find v(vref) at=1.45u
let ideal = vr * 16 / 512
let gain_p = ((p0 - n0) - (p1 - n1)) / ideal
let gain_n = ((p2 - n2) - (p1 - n1)) / ideal
let transfer_gain = (gain_p + gain_n) / 2
print gain_p gain_n transfer_gain
.endc
.end
