model sampler: injection of the held top plates and the buffer error in both chop phases
.include ../spice/bulquad.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm_in 1k
rrx rxsrc rxin 100
vlow low 0 0

* one rxin level per microsecond, 0.05, 0.5 and 0.95 V in chop phase 0 and again in phase 1
vrx rxsrc 0 pwl(0 0.05 1u 0.05 1.001u 0.5 2u 0.5 2.001u 0.95 3u 0.95 3.001u 0.05 4u 0.05 4.001u 0.5 5u 0.5
+ 5.001u 0.95 6u 0.95)
vchop chopsrc 0 pwl(0 0 3.02u 0 3.021u {vdd})
rchop chopsrc chop 50

* arm low for the first 0.3 us of every microsecond clears the sample latch, clk_i samples at 0.8 us
varm armsrc 0 pulse(0 {vdd} 0.3u 1n 1n 0.699u 1u)
rarm armsrc arm 50
vclki clkisrc 0 pulse(0 {vdd} 0.8u 1n 1n 0.1u 1u)
rclki clkisrc clk_i 50
vclk clksrc 0 pulse(0 {vdd} 17n 1n 1n 30.25n 62.5n)
rclk clksrc clk 50

xdut vdd vss rxin vcm_in vref low clk_i low arm low chop low
+ low low low low low low low low low low low low low low low low low low low low cmp_p cmp_n sampled bulquad

.control
save v(xdut.topp) v(xdut.topn) v(rxin) v(xdut.vcmb) v(vcm_in)
tran 1n 6u 0 20n
let plates = v(xdut.topp) - v(xdut.topn)
foreach step 0 1 2 3 4 5
  let before = $step * 1u + 0.79u
  let after = $step * 1u + 0.9u
  let track = -9
  let held = -9
  let input = -9
  let vcmb = -9
  let vcmin = -9
  meas tran track find plates at=$&before
  meas tran held find plates at=$&after
  meas tran input find v(rxin) at=$&before
  meas tran vcmb find v(xdut.vcmb) at=$&before
  meas tran vcmin find v(vcm_in) at=$&before
  if track = -9 | held = -9 | input = -9 | vcmb = -9 | vcmin = -9
    echo "error: no level in step $step"
    quit 1
  end
  echo "track_$step = $&track"
  echo "held_$step = $&held"
  echo "rxin_$step = $&input"
  echo "vcmb_$step = $&vcmb"
  echo "vcmin_$step = $&vcmin"
end
.endc
.end
