mixer on-resistance from 0.05 to 0.95 V
.include ../spice/mixer.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* input staircase, one level per microsecond
vin rxsrc 0 pwl(0 0.05 1.0u 0.05 1.001u 0.15 2.0u 0.15 2.001u 0.25 3.0u 0.25 3.001u 0.35 4.0u 0.35 4.001u 0.45 5.0u 0.45
+ 5.001u 0.55 6.0u 0.55 6.001u 0.65 7.0u 0.65 7.001u 0.75 8.0u 0.75 8.001u 0.85 9.0u 0.85 9.001u 0.95 10u 0.95)
rin rxsrc rxin 100
bprobe probe 0 v = v(rxin) + 0.01
vamm probe topp 0
vcm vcmsrc 0 {vcm}
rcm vcmsrc vcmb 100
ctopn topn 0 4.7p

* track 0.6 us of every microsecond, arm low while clk_i is high clears the sample latch
vclk clkin 0 pulse({vdd} 0 0.1u 1n 1n 0.8u 1u)
rclk clkin clk_i 50
varm armin 0 pulse(0 {vdd} 0.3u 1n 1n 0.65u 1u)
rarm armin arm 50
vclkq clk_q 0 0
vsel sel_q 0 0
vchop chop 0 0

xdut vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop sampled mixer

.control
save i(vamm) v(rxin) v(topp)
tran 2n 10u 0 20n
let k = 0
let ron_max = 0
let ron_min = 1e9
foreach level 50 150 250 350 450 550 650 750 850 950
  let t = k * 1u + 0.85u
  meas tran ia find i(vamm) at=$&t
  meas tran va find v(rxin) at=$&t
  meas tran vt find v(topp) at=$&t
  let ron = (vt - va) / ia
  echo "ron_mv$level = $&ron"
  let ron_max = max(ron_max, ron)
  let ron_min = min(ron_min, ron)
  let k = k + 1
end
let ron_spread_pct = 100 * (ron_max - ron_min) / (ron_max + ron_min)
print ron_max ron_min ron_spread_pct
.endc
.end
