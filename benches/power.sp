power: whole channel at 1 MS/s in the stand-alone mode with a -1 dBFS tone, sequencer in Icarus
.param t_period=1u t_first=0.3u t_quarter=0.25u t_high=0.499u chopped=0 t_release=0.05u
.include rig.spice

vrx rxsrc 0 sin({vcm} 0.445 240.234375k)

.control
save i(vsup) i(vrefs) i(vcms) v(vdd) v(vrefsrc) v(vcmsrc)
save v(sampled) v(cmp_p) v(cmp_n) v(arm) v(dp0) v(dn0)

* one conversion period is measured, from its sampling edge to the next (0.3 to 1.3 us)
tran 1n 1.35u 0 10n

* supplies; the sequencer draws nothing here, since it runs in Icarus
let supply_w = -v(vdd) * i(vsup)
let reference_w = -v(vrefsrc) * i(vrefs)
let common_mode_w = -v(vcmsrc) * i(vcms)
meas tran pvdd avg supply_w from=0.3u to=1.3u
meas tran pvref avg reference_w from=0.3u to=1.3u
meas tran pvcm avg common_mode_w from=0.3u to=1.3u
let analog_mw = (pvdd + pvref + pvcm) * 1000

* the conversion in the window: arm falls, and one lsb decision on dp0 or dn0
let half = v(vdd)[0] / 2
let points = length(time)
let later = time[1, points - 1]
let inside = (later ge 0.3u) * (later le 1.3u)
let arm_high = v(arm) gt half
let lsb_high = ((v(dp0) gt half) + (v(dn0) gt half)) gt 0.5
let starts = (1 - arm_high[1, points - 1]) * arm_high[0, points - 2] * inside
let decisions = lsb_high[1, points - 1] * (1 - lsb_high[0, points - 2]) * inside
let conversions = mean(starts) * (points - 1)
let lsb_decisions = mean(decisions) * (points - 1)
print analog_mw conversions lsb_decisions
if abs(conversions - 1) > 0.5 or abs(lsb_decisions - conversions) > 0.5
  echo "error: the channel did not convert (conversions $&conversions, lsb decisions $&lsb_decisions)"
  quit 1
end

* the sequencer's inputs, which drive the gate netlist in the second run
set wr_vecnames
set wr_singlescale
wrdata inputs.txt v(sampled) v(cmp_p) v(cmp_n)
.endc
.end
