common-mode buffer loop gain with the sampler and cdac as its load
.include ../spice/iref.spice
.include ../spice/opamp.spice
.include ../spice/mixer.spice
.include ../spice/cdac_array.spice
.include ../spice/cdac_driver.spice

vsup vdd 0 {vdd}
vamp vdd vdda 0
vgnd vss 0 0
vlow low 0 0
vhigh high 0 {vdd}

* bias from the reference, preamplifier diode stand-in on ib2
xref vdd vss ib1 ib2 iref
xpre ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode input, chop held high
vcms vcmsrc 0 {vcm}
rcm vcmsrc inp 1k
vchop chopsrc 0 {vdd}
rchop chopsrc chop 1k

xbuf vdda vss inp inn out ib1 chop opamp

* loop opened for ac, closed at dc
lfb out inn 1e9
cin acin inn 1e3
vac acin 0 dc 0 ac 1

* mixer tracking in chop phase 1 (vcmb onto topp), bottom plates at vref
* At dc the boost node of the tracking gate floats, so a 10 Mohm bias holds it where the
* boost capacitor puts it in a transient run (input plus 0.85 vdd), to give the pass gate
* its real resistance. The bias carries no ac signal of note.
vrefs vrefsrc 0 {vref}
rref vrefsrc vref 10
vrx rxsrc 0 {vcm}
rrx rxsrc rxin 100
xmix vdd vss rxin out topp topn low low high low chop sampled mixer
xdac topp topn vref vss bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_array
xdrv vdd vss vref low low low low low low low low low low low low low low low low low low low low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cdac_driver

vboost boostsrc 0 {vcm + 0.85 * vdd}
rboost boostsrc xmix.xcp.g 10meg

* The sample latch has no reset at dc, so 1 kohm holds it clear and the switch tracks.
rlatch high xmix.latch_b 1k

* wiring of vcmb and the preamplifier input on the top plate, estimated
cwire out vss 60f
cpre topp vss 40f

.control
save v(vdd) v(out) v(inn) v(xbuf.cs) i(vamp) v(xmix.xcp.g)
op
let tail_vsd_mv = (v(vdd) - v(xbuf.cs)) * 1000
let idd_ua = i(vamp) * 1e6
let pass_gate_v = v(xmix.xcp.g)
print tail_vsd_mv idd_ua pass_gate_v

ac dec 40 10 2g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac dc_gain_db find loop_db at=10
let unity_hz = 0
let unity_deg = 0
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
if unity_hz > 0
  let gbw_mhz = unity_hz / 1e6
  let phase_margin_deg = 180 + unity_deg
else
  let gbw_mhz = 0
  let phase_margin_deg = 0
end
print dc_gain_db gbw_mhz phase_margin_deg
.endc
.end
