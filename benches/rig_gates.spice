* whole-channel rig with the sequencer as the kit's standard cells at transistor level
.include ../spice/bulquad.spice
.include ../build/gates/sequencer_gates.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm_in 1k
rrx rxsrc rxin 100

* clocks, 1 ns edges through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 17n 1n 1n 30.25n 62.5n)
rclk clksrc clk 50
vclki clkisrc 0 pulse(0 {vdd} {t_first} 1n 1n {t_high} {t_period})
rclki clkisrc clk_i 50
vclkq clkqsrc 0 pulse(0 {vdd} {t_first + t_quarter} 1n 1n {t_high} {t_period})
rclkq clkqsrc clk_q 50
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
vmode chop_en 0 {vdd * chopped}

* sequencer from make sequencer-netlist, fed through its own ammeter
* The kit's cell netlists carry no junction areas and the gate netlist has no wire loads,
* so the sequencer's share reads low.
vlogic vdd vdd_logic 0
xseq vdd_logic vss clk rst_n sampled chop_en cmp_p cmp_n arm sel_q chop cmp_en recharge share
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid code_q code_chop sequencer_gates

xdut vdd vss rxin vcm_in vref clk clk_i clk_q arm sel_q chop cmp_en recharge share
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n sampled bulquad
