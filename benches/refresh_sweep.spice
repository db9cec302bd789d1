.include ../spice/iref.spice
.include ../spice/opamp.spice
.include ../spice/mixer.spice
.include ../spice/cdac_array.spice
.include ../spice/cdac_driver.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow low 0 0

* input at the top of the range
vrx rxsrc 0 0.95
rrx rxsrc rxin 100
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10

* bias and common-mode buffer as in the top level, with a diode in place of the preamplifier's bias
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm_in 1k
xref vdd vss ib_amp ib_pre iref
xpre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf vdd vss vcm_in vcmb vcmb ib_amp chop opamp

* arm, clk_i and the sequencer's refresh outputs get their waveforms from .control
* The refresh outputs are written as the sequencer times them, so no 16 MHz clock runs here.
varm armsrc 0 pwl(0 0 1u 0)
rarm armsrc arm 50
vclki clkisrc 0 pwl(0 0 1u 0)
rclki clkisrc clk_i 50
vrch rchsrc 0 pwl(0 0 1u 0)
rrch rchsrc recharge 50
vshr shrsrc 0 pwl(0 0 1u 0)
rshr shrsrc share 50
vclkq clk_q 0 0
vsel sel_q 0 0
vchop chop 0 0

xmix vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop recharge share sampled mixer
xdac topp topn vref vss bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
xdrv vdd vss vref low low low low low low low low low low low low low low low low low low low low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_driver

* preamplifier input, sequencer input and wire loads
cpre_p topp vss 40f
cpre_n topn vss 40f
csampled sampled vss 5f
cwvcmb vcmb vss 60f
cwiba ib_amp vss 20f
cwibp ib_pre vss 20f
