window: mixer sample after window-long and longer tracks against one after a 100 ns track
.include ../spice/mixer.spice
.include ../spice/cdac_array.spice
.include ../spice/cdac_driver.spice

* the window track is 2 M at 10 mHz, with M = 32 + (1.6e9 >> 23) = 222 clk cycles of 62.5 ns
.param first_hold = 50u
.param window = 27.75u
.param short = 100n

* sampling edges. The sample at e0 leaves 0.95 V held on topp, as every later track finds it.
.param e0 = 300n
.param a1 = {e0 + 150n + first_hold}
.param e1 = {a1 + window}
.param e2 = {e1 + 900n + short}
.param e3 = {e2 + 900n + window}
.param e4 = {e3 + 900n + 35u}
.param e5 = {e4 + 900n + 40u}
.param e6 = {e5 + 900n + 50u}
.param e7 = {e6 + 900n + 100u}
.param e8 = {e7 + 900n + 200u}
.param e9 = {e8 + 900n + 500u}
.param t_stop = {e9 + 400n}

vsup vdd 0 {vdd}
vgnd vss 0 0
vlow low 0 0

* rxin steps from 0.05 to 0.95 V 20 ns before each sampling edge
vrx rxsrc 0 pwl(0 0.05
+ {e0 - 21n} 0.05 {e0 - 20n} 0.95 {e0 + 300n} 0.95 {e0 + 301n} 0.05
+ {e1 - 21n} 0.05 {e1 - 20n} 0.95 {e1 + 300n} 0.95 {e1 + 301n} 0.05
+ {e2 - 21n} 0.05 {e2 - 20n} 0.95 {e2 + 300n} 0.95 {e2 + 301n} 0.05
+ {e3 - 21n} 0.05 {e3 - 20n} 0.95 {e3 + 300n} 0.95 {e3 + 301n} 0.05
+ {e4 - 21n} 0.05 {e4 - 20n} 0.95 {e4 + 300n} 0.95 {e4 + 301n} 0.05
+ {e5 - 21n} 0.05 {e5 - 20n} 0.95 {e5 + 300n} 0.95 {e5 + 301n} 0.05
+ {e6 - 21n} 0.05 {e6 - 20n} 0.95 {e6 + 300n} 0.95 {e6 + 301n} 0.05
+ {e7 - 21n} 0.05 {e7 - 20n} 0.95 {e7 + 300n} 0.95 {e7 + 301n} 0.05
+ {e8 - 21n} 0.05 {e8 - 20n} 0.95 {e8 + 300n} 0.95 {e8 + 301n} 0.05
+ {e9 - 21n} 0.05 {e9 - 20n} 0.95 {e9 + 300n} 0.95 {e9 + 301n} 0.05)
rrx rxsrc rxin 100
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcmb 100
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10

* arm falls 150 ns after each edge and rises again 750 ns later, as around a conversion
varm armsrc 0 pwl(0 0 {e0 - 100n} 0 {e0 - 99n} {vdd}
+ {e0 + 150n} {vdd} {e0 + 151n} 0 {a1} 0 {a1 + 1n} {vdd}
+ {e1 + 150n} {vdd} {e1 + 151n} 0 {e1 + 900n} 0 {e1 + 901n} {vdd}
+ {e2 + 150n} {vdd} {e2 + 151n} 0 {e2 + 900n} 0 {e2 + 901n} {vdd}
+ {e3 + 150n} {vdd} {e3 + 151n} 0 {e3 + 900n} 0 {e3 + 901n} {vdd}
+ {e4 + 150n} {vdd} {e4 + 151n} 0 {e4 + 900n} 0 {e4 + 901n} {vdd}
+ {e5 + 150n} {vdd} {e5 + 151n} 0 {e5 + 900n} 0 {e5 + 901n} {vdd}
+ {e6 + 150n} {vdd} {e6 + 151n} 0 {e6 + 900n} 0 {e6 + 901n} {vdd}
+ {e7 + 150n} {vdd} {e7 + 151n} 0 {e7 + 900n} 0 {e7 + 901n} {vdd}
+ {e8 + 150n} {vdd} {e8 + 151n} 0 {e8 + 900n} 0 {e8 + 901n} {vdd}
+ {e9 + 150n} {vdd} {e9 + 151n} 0)
rarm armsrc arm 50
vclki clkisrc 0 pwl(0 0
+ {e0} 0 {e0 + 1n} {vdd} {e0 + 200n} {vdd} {e0 + 201n} 0
+ {e1} 0 {e1 + 1n} {vdd} {e1 + 200n} {vdd} {e1 + 201n} 0
+ {e2} 0 {e2 + 1n} {vdd} {e2 + 200n} {vdd} {e2 + 201n} 0
+ {e3} 0 {e3 + 1n} {vdd} {e3 + 200n} {vdd} {e3 + 201n} 0
+ {e4} 0 {e4 + 1n} {vdd} {e4 + 200n} {vdd} {e4 + 201n} 0
+ {e5} 0 {e5 + 1n} {vdd} {e5 + 200n} {vdd} {e5 + 201n} 0
+ {e6} 0 {e6 + 1n} {vdd} {e6 + 200n} {vdd} {e6 + 201n} 0
+ {e7} 0 {e7 + 1n} {vdd} {e7 + 200n} {vdd} {e7 + 201n} 0
+ {e8} 0 {e8 + 1n} {vdd} {e8 + 200n} {vdd} {e8 + 201n} 0
+ {e9} 0 {e9 + 1n} {vdd} {e9 + 200n} {vdd} {e9 + 201n} 0)
rclki clkisrc clk_i 50
vclkq clkqsrc 0 0
rclkq clkqsrc clk_q 50
vsel selsrc 0 0
rsel selsrc sel_q 50
vchop chopsrc 0 0
rchop chopsrc chop 50

xmix vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop sampled mixer
xdac topp topn vref vss bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
xdrv vdd vss vref low low low low low low low low low low low low low low low low low low low low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_driver

* preamplifier input and the sequencer input
cpre_p topp vss 40f
cpre_n topn vss 40f
csampled sampled vss 5f

.csparam e1 = {e1}
.csparam e2 = {e2}
.csparam e3 = {e3}
.csparam e4 = {e4}
.csparam e5 = {e5}
.csparam e6 = {e6}
.csparam e7 = {e7}
.csparam e8 = {e8}
.csparam e9 = {e9}
.csparam t_stop = {t_stop}

.control
.include mixer_probe.control
* the step limit is 1 us, since the tracks are quiet between the source corners, which are breakpoints.
* A 20 ns limit gave the same errors within 0.0004 LSB.
tran 10n $&t_stop 0 1u

* held top-plate difference in LSB, 100 ns after each sampling edge
let edges = vector(9)
let edges[0] = e1
let edges[1] = e2
let edges[2] = e3
let edges[3] = e4
let edges[4] = e5
let edges[5] = e6
let edges[6] = e7
let edges[7] = e8
let edges[8] = e9
let held = vector(9)
let k = 0
while k < 9
  let t = edges[k] + 100n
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
  let held[k] = (p - n) * 1024
  let k = k + 1
end
print held

* errors against the 100 ns track, the window once after the 50 us hold and once after a short one
let reference_lsb = held[1]
let first_hold_effect_lsb = abs(held[0] - held[2])
let hold_error_lsb = abs(held[0] - reference_lsb)
let hold_error_27p75us_lsb = abs(held[2] - reference_lsb)
let hold_error_35us_lsb = abs(held[3] - reference_lsb)
let hold_error_40us_lsb = abs(held[4] - reference_lsb)
let hold_error_50us_lsb = abs(held[5] - reference_lsb)
let hold_error_100us_lsb = abs(held[6] - reference_lsb)
let hold_error_200us_lsb = abs(held[7] - reference_lsb)
let hold_error_500us_lsb = abs(held[8] - reference_lsb)
print reference_lsb first_hold_effect_lsb hold_error_lsb
print hold_error_27p75us_lsb hold_error_35us_lsb hold_error_40us_lsb hold_error_50us_lsb
print hold_error_100us_lsb hold_error_200us_lsb hold_error_500us_lsb

* longest track of this run within 0.25 LSB, with every shorter one within it too
let lengths = vector(7)
let errors = vector(7)
let lengths[0] = 27.75
let lengths[1] = 35
let lengths[2] = 40
let lengths[3] = 50
let lengths[4] = 100
let lengths[5] = 200
let lengths[6] = 500
let errors[0] = max(hold_error_lsb, hold_error_27p75us_lsb)
let errors[1] = hold_error_35us_lsb
let errors[2] = hold_error_40us_lsb
let errors[3] = hold_error_50us_lsb
let errors[4] = hold_error_100us_lsb
let errors[5] = hold_error_200us_lsb
let errors[6] = hold_error_500us_lsb
let track_limit_us = 0
let within = 1
let k = 0
while k < 7
  if errors[k] gt 0.25
    let within = 0
  end
  if within > 0
    let track_limit_us = lengths[k]
  end
  let k = k + 1
end
print track_limit_us

set wr_vecnames
set wr_singlescale
wrdata stress.txt $probe
.endc
.end
