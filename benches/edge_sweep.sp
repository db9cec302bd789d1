mixer held sample against the phase of the sampling edge to clk at 1 MS/s
.include ../spice/mixer.spice
.include ../spice/cdac_array.spice
.include ../spice/cdac_driver.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow low 0 0

* input at the top of the range, the worst case for injection
vrx rxsrc 0 0.95
rrx rxsrc rxin 100
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcmb 100
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10

* a sampling edge every 1 us plus 62.5 ns / 16, so 16 edges walk across one clk period of the arm timing
vclki clkisrc 0 pulse(0 {vdd} 1000n 1n 1n 200n 1003.90625n)
rclki clkisrc clk_i 50
vclkq clk_q 0 0
vsel sel_q 0 0
vchop chop 0 0

* arm as the sequencer drives it: low 2 to 3 clk cycles after each edge, high again 11 cycles later on a clk edge
varm armsrc 0 pwl(
+ 0n 0 850n 0 851n {vdd} 1143n {vdd} 1144n 0 1830.5n 0 1831.5n {vdd} 2143n {vdd}
+ 2144n 0 2830.5n 0 2831.5n {vdd} 3143n {vdd} 3144n 0 3830.5n 0 3831.5n {vdd} 4143n {vdd}
+ 4144n 0 4830.5n 0 4831.5n {vdd} 5143n {vdd} 5144n 0 5830.5n 0 5831.5n {vdd} 6205.5n {vdd}
+ 6206.5n 0 6893n 0 6894n {vdd} 7205.5n {vdd} 7206.5n 0 7893n 0 7894n {vdd} 8205.5n {vdd}
+ 8206.5n 0 8893n 0 8894n {vdd} 9205.5n {vdd} 9206.5n 0 9893n 0 9894n {vdd} 10205.5n {vdd}
+ 10206.5n 0 10893n 0 10894n {vdd} 11205.5n {vdd} 11206.5n 0 11893n 0 11894n {vdd} 12205.5n {vdd}
+ 12206.5n 0 12893n 0 12894n {vdd} 13205.5n {vdd} 13206.5n 0 13893n 0 13894n {vdd} 14205.5n {vdd}
+ 14206.5n 0 14893n 0 14894n {vdd} 15205.5n {vdd} 15206.5n 0 15893n 0 15894n {vdd} 16205.5n {vdd}
+ 16206.5n 0 16893n 0 16894n {vdd} 17205.5n {vdd} 17206.5n 0 17893n 0 17894n {vdd} 18205.5n {vdd}
+ 18206.5n 0 18893n 0 18894n {vdd})
rarm armsrc arm 50

xmix vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop sampled mixer
xdac topp topn vref vss bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
xdrv vdd vss vref low low low low low low low low low low low low low low low low low low low low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_driver

* preamplifier input and the sequencer input
cpre_p topp vss 40f
cpre_n topn vss 40f
csampled sampled vss 5f


.control
save v(topp) v(topn)
tran 2n 18.2u 0 20n
* the first two edges settle the start-up, the next 16 cover one clk period
let held = vector(16)
let k = 0
while k < 16
  let t = 1000n + (k + 2) * 1003.90625n + 100n
  let p = -1
  let n = -1
  meas tran p find v(topp) at=$&t
  meas tran n find v(topn) at=$&t
  if p < 0
    echo "error: no top-plate sample at $&t"
    quit 1
  end
  if n < 0
    echo "error: no top-plate sample at $&t"
    quit 1
  end
  let sample = (p - n) * 1024
  let held[k] = sample
  echo "phase $&k: $&sample LSB"
  let k = k + 1
end
let mean_lsb = mean(held)
let deviation = abs(held - mean_lsb)
let sample_error_lsb = vecmax(deviation)
let worst_phase = 0
let k = 0
while k < 16
  if deviation[k] >= sample_error_lsb
    let worst_phase = k
  end
  let k = k + 1
end
let spread_lsb = vecmax(held) - vecmin(held)
print mean_lsb spread_lsb
print sample_error_lsb worst_phase
.endc
.end
