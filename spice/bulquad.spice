.include iref.spice
.include opamp.spice
.include mixer.spice
.include cdac_array.spice
.include cdac_driver.spice
.include preamp.spice
.include strongarm.spice

.subckt bulquad vdd vss rxin vcm_in vref clk clk_i clk_q arm sel_q chop cmp_en
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_p cmp_n sampled

* bias
xref vdd vss ib_amp ib_pre iref

* common-mode buffer, unity gain
xbuf vdd vss vcm_in vcmb vcmb ib_amp chop opamp

* sampler and capacitor array
xmix vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop sampled mixer
xdac topp topn vref vss bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
xdrv vdd vss vref dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_driver

* comparator
xpre vdd vss topp topn prep pren ib_pre preamp
xcmp vdd vss prep pren clk cmp_en cmp_p cmp_n strongarm

* wire load estimates between blocks
cwvcmb vcmb vss 60f
cwtopp topp vss 15f
cwtopn topn vss 15f
cwvref vref vss 150f
cwiba ib_amp vss 20f
cwibp ib_pre vss 20f
cwprep prep vss 5f
cwpren pren vss 5f
cwsampled sampled vss 5f

.ends bulquad
