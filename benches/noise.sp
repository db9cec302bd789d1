noise: buffer and sampler while tracking, preamplifier with its latch, per conversion
.include ../spice/bulquad.spice

* the other benches run on KLU, which has no .noise analysis
.option sparse

vsup vdd 0 {vdd}
vgnd vss 0 0
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
vcms vcmsrc 0 {vcm}
rcm vcmsrc vcm_in 1k
vrx rxsrc 0 dc {vcm} ac 1
rrx rxsrc rxin 100
vlow low 0 0
vhigh high 0 {vdd}

* whole channel held in track, phase 0, latch in reset
* The sample latch of the mixer is bistable at dc and the operating point finds it set, so a
* noiseless 1 kohm pull-up on latch_b holds it clear, as arm leaves it before an edge.
* The boost nodes of the tracking gates float at dc, so a noiseless 10 Mohm bias holds each
* where its boost capacitor puts it in a transient run (input plus 0.85 vdd).
rlatch high xdut.xmix.latch_b 1k noisy=0
vboost boostsrc 0 {vcm + 0.85*vdd}
rboostp boostsrc xdut.xmix.xrp.g 10meg noisy=0
rboostn boostsrc xdut.xmix.xcn.g 10meg noisy=0
xdut vdd vss rxin vcm_in vref low low low high low low low
+ low low low low low low low low low low low low low low low low low low low low cmp_p cmp_n sampled bulquad

* preamplifier alone with its latch, biased from its own reference, input common mode swept
xref2 vdd vss ib_spare ib_pre iref
xpre2 vdd vss pin pip outp outn ib_pre preamp
xcmp2 vdd vss outp outn low low cmp2_p cmp2_n strongarm
vpin pinsrc 0 dc 0.25 ac 0.5
vpip pipsrc 0 dc 0.25 ac -0.5
rpin pinsrc pin 1
rpip pipsrc pip 1

* Every total is integrated from 244 Hz, the lowest bin of a 4096-point record at 1 MS/s, to
* 10 GHz, and again from 50 kHz for comparison. ngspice gives onoise_total as an rms voltage.
.control
save all
op
print v(xdut.topp) v(xdut.topn) v(xdut.xmix.xrp.g) v(xdut.xmix.xcn.g) v(xdut.vcmb) v(sampled)
let tracking_error = abs(v(xdut.topp) - v(xdut.vcmb)) + abs(v(xdut.topn) - v(xdut.vcmb))
if tracking_error gt 0.01
  echo "error: the sampler is not tracking in the operating point"
  quit 1
end

* buffer and sampler
noise v(xdut.topp, xdut.topn) vrx dec 20 244 10g
let total = onoise_total*1000
set sampler = "$&total"
noise v(xdut.topp, xdut.topn) vrx dec 20 50k 10g
let total = onoise_total*1000
set sampler_50k = "$&total"

* preamplifier at each common mode, referred to its input by the dc gain
set preamp = 0
set preamp_50k = 0
set worst_cm = -1
set worst_gain = 0
foreach level 0.03 0.15 0.25 0.35 0.47 0.55
  alter vpin dc = $level
  alter vpip dc = $level
  ac dec 20 1k 10g
  let gain = abs(v(outp, outn)[0])/abs(v(pin, pip)[0])
  if gain le 0
    echo "error: no preamplifier gain at $level V"
    quit 1
  end
  set gain = "$&gain"
  noise v(outp, outn) vpin dec 20 244 10g
  let part = onoise_total/$gain*1000
  set part = "$&part"
  noise v(outp, outn) vpin dec 20 50k 10g
  let part_50k = onoise_total/$gain*1000
  if $part gt $preamp
    set preamp = $part
    set worst_cm = $level
    set worst_gain = $gain
  end
  if part_50k gt $preamp_50k
    set preamp_50k = "$&part_50k"
  end
end
if $worst_cm lt 0
  echo "error: no preamplifier noise"
  quit 1
end

let sampler_mv = $sampler
let sampler_50k_mv = $sampler_50k
let preamp_mv = $preamp
let preamp_50k_mv = $preamp_50k
let preamp_worst_cm = $worst_cm
let preamp_gain = $worst_gain
let noise_mv = sqrt(sampler_mv^2 + preamp_mv^2)
let noise_50k_mv = sqrt(sampler_50k_mv^2 + preamp_50k_mv^2)
print noise_mv noise_50k_mv sampler_mv sampler_50k_mv preamp_mv preamp_50k_mv preamp_worst_cm preamp_gain
.endc
.end
