* mixer with its array load: a long track ending at t_edge, then a 100 ns track
.include ../spice/mixer.spice
.include ../spice/cdac_array.spice
.include ../spice/cdac_driver.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow low 0 0

* rxin steps from 0.05 to 0.95 V 20 ns before each sampling edge
vrx rxsrc 0 pwl(0 0.05 {t_edge - 21n} 0.05 {t_edge - 20n} 0.95 {t_edge + 300n} 0.95 {t_edge + 301n} 0.05
+ {t_edge + 979n} 0.05 {t_edge + 980n} 0.95)
rrx rxsrc rxin 100
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcmb 100
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10

* clk runs throughout, edge 1 at t_edge ends the long track and edge 2 a 100 ns track
* arm rises just before the clk edge at 205 ns, so the refresh counts from that edge and every
* recharge ends at a whole number of microseconds plus 955 ns, when the spare boosts are re-boosted
* from rxin. Edge 1 lands 3 ns later, since t_edge is a whole number of microseconds plus 958 ns.
vclk clksrc 0 pulse(0 {vdd} 17n 1n 1n 30.25n 62.5n)
rclk clksrc clk 50
vclki clkisrc 0 pwl(0 0 {t_edge} 0 {t_edge + 1n} {vdd} {t_edge + 200n} {vdd} {t_edge + 201n} 0
+ {t_edge + 1000n} 0 {t_edge + 1001n} {vdd} {t_edge + 1200n} {vdd} {t_edge + 1201n} 0)
rclki clkisrc clk_i 50
varm armsrc 0 pwl(0 0 200n 0 201n {vdd} {t_edge + 150n} {vdd} {t_edge + 151n} 0
+ {t_edge + 900n} 0 {t_edge + 901n} {vdd} {t_edge + 1150n} {vdd} {t_edge + 1151n} 0)
rarm armsrc arm 50
vclkq clk_q 0 0
vsel sel_q 0 0
vchop chop 0 0

xmix vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop recharge share sampled mixer
xdac topp topn vref vss bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
xdrv vdd vss vref low low low low low low low low low low low low low low low low low low low low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_driver

cpre_p topp vss 40f
cpre_n topn vss 40f
csampled sampled vss 5f

.csparam t_edge = {t_edge}

.include refresh.spice

.control
* the track length comes from the deck as a constant vector; no operating point is run first,
* because d_cosim's simulation cannot start a second time
let t_stop = t_edge + 1300n
let t_keep = t_edge - 1700n
let t_long = t_edge + 100n
let t_short = t_edge + 1100n
let t_gate = t_edge - 25n
set t_stop = "$&t_stop"
set t_keep = "$&t_keep"
set t_long = "$&t_long"
set t_short = "$&t_short"
set t_gate = "$&t_gate"
* Only the last 3 us are stored. They hold three refresh cycles, both sampling edges and the short track.
.include mixer_probe.control
tran 2n $t_stop $t_keep 20n
let long_p = -1
let long_n = -1
let short_p = -1
let short_n = -1
let grp = -1
let gcn = -1
meas tran long_p find v(topp) at=$t_long
meas tran long_n find v(topn) at=$t_long
meas tran short_p find v(topp) at=$t_short
meas tran short_n find v(topn) at=$t_short
meas tran grp find v(xmix.g_rp) at=$t_gate
meas tran gcn find v(xmix.g_cn) at=$t_gate
meas tran vrx find v(rxin) at=$t_gate
meas tran vcb find v(vcmb) at=$t_gate
let failed = 0
foreach value long_p long_n short_p short_n grp gcn
  if $value < 0
    let failed = 1
  end
end
if failed > 0
  echo "error: a hold measurement failed"
  quit 1
end
let long_lsb = (long_p - long_n) * 1024
let short_lsb = (short_p - short_n) * 1024
let hold_error_lsb = abs(long_lsb - short_lsb)
let vgs_rp_end_v = grp - vrx
let vgs_cn_end_v = gcn - vcb
print long_lsb short_lsb
print hold_error_lsb vgs_rp_end_v vgs_cn_end_v
set wr_vecnames
set wr_singlescale
wrdata stress.txt $probe
.endc
