* whole-channel rig: sources with their impedances, the sequencer in icarus, the analog top level
.include ../spice/bulquad.spice

* The channel at typical and two offset samples gave the same codes at the default tolerance as at
* 1e-4, in about a third of the time, so the whole-channel decks take the default.
.option reltol=1e-3

vsup vdd 0 {vdd}
vgnd vss 0 0
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm_in 1k
rrx rxsrc rxin 100

.include clocks.spice

* logic interface; the codes reach codes.txt from the wrapper, since ivlng takes 32 bits a port
* clk_i and clk_q reach the sequencer's edge timing, and the wrapper records the edge behind each sample
abridge [clk sampled rst_n chop_en cmp_p cmp_n clk_i clk_q] [d_clk d_sampled d_rstn d_chopen d_cmpp d_cmpn d_clki d_clkq] tologic
.model tologic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
aseq [d_clk d_sampled d_rstn d_chopen d_cmpp d_cmpn d_clki d_clkq]
+ [d_arm d_selq d_chop d_cmpen d_dp0 d_dp1 d_dp2 d_dp3 d_dp4 d_dp5 d_dp6 d_dp7 d_dp8 d_dp9
+ d_dn0 d_dn1 d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7 d_dn8 d_dn9
+ d_valid d_codeq d_codechop d_untimed] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p
adrive [d_arm d_selq d_chop d_cmpen d_dp0 d_dp1 d_dp2 d_dp3 d_dp4 d_dp5 d_dp6 d_dp7 d_dp8 d_dp9
+ d_dn0 d_dn1 d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7 d_dn8 d_dn9]
+ [arm sel_q chop cmp_en dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9]
+ toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=300p t_fall=300p

xdut vdd vss rxin vcm_in vref clk clk_i clk_q arm sel_q chop cmp_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n sampled bulquad
