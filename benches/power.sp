power: stand-alone mode at 1 MS/s with a -1 dBFS tone, sequencer at transistor level
.param t_period=1u t_first=0.5u t_quarter=0.25u t_high=0.499u chopped=0 t_release=0.1u
.include rig_gates.spice

vrx rxsrc 0 sin({vcm} 0.445 240.234375k)

* The standard cells' flip-flops at the default tolerance of 1e-3 missed a transition of D now and
* then, and a conversion took 9 or 12 clk cycles instead of 11. At 3e-4 they did not.
.option reltol=3e-4 bypass=0

.control
save i(vsup) i(vrefs) i(vcms) i(vlogic) v(vdd) v(vrefsrc) v(vcmsrc)
save v(arm) v(code_valid) v(dp0) v(dn0)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* Two conversions are measured (1.5 to 3.5 us), after a first one that settles the start-up,
* because the sequencer's cells at transistor level make every microsecond of this run costly.
tran 1n 3.5u 0 10n

* supplies
let supply_w = -v(vdd) * i(vsup)
let reference_w = -v(vrefsrc) * i(vrefs)
let common_mode_w = -v(vcmsrc) * i(vcms)
let logic_w = v(vdd) * i(vlogic)
meas tran pvdd avg supply_w from=1.5u to=3.5u
meas tran pvref avg reference_w from=1.5u to=3.5u
meas tran pvcm avg common_mode_w from=1.5u to=3.5u
meas tran plogic avg logic_w from=1.5u to=3.5u
let power_mw = (pvdd + pvref + pvcm) * 1000
let sequencer_mw = plogic * 1000
let analog_mw = power_mw - sequencer_mw

* conversions in the window: arm falls, code_valid rises, and one lsb decision on dp0 or dn0 each
let half = v(vdd)[0] / 2
let points = length(time)
let later = time[1, points - 1]
let inside = (later ge 1.5u) * (later le 3.5u)
let arm_high = v(arm) gt half
let valid_high = v(code_valid) gt half
let lsb_high = ((v(dp0) gt half) + (v(dn0) gt half)) gt 0.5
let starts = (1 - arm_high[1, points - 1]) * arm_high[0, points - 2] * inside
let valids = valid_high[1, points - 1] * (1 - valid_high[0, points - 2]) * inside
let decisions = lsb_high[1, points - 1] * (1 - lsb_high[0, points - 2]) * inside
let conversions = mean(starts) * (points - 1)
let codes_out = mean(valids) * (points - 1)
let lsb_decisions = mean(decisions) * (points - 1)

* each code, read one cycle after code_valid rises
let code_word = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let code_word = code_word + weight * (v(code$bit) gt half)
  let weight = weight * 2
end
let valid_falls = (1 - valid_high[1, points - 1]) * valid_high[0, points - 2] * inside
let index = 0
while index < points - 1
  if valid_falls[index] > 0.5
    let code_now = code_word[index + 1]
    let time_now = later[index] * 1e6
    echo "code $&code_now at $&time_now us"
  end
  let index = index + 1
end

print conversions codes_out lsb_decisions
print analog_mw sequencer_mw power_mw
if conversions < 1.5 or codes_out < 1.5 or abs(lsb_decisions - conversions) > 0.5
  echo "error: the channel did not convert (conversions $&conversions, codes $&codes_out, lsb decisions $&lsb_decisions)"
  quit 1
end

* each conversion of the window takes eleven clk cycles from arm falling to code_valid
foreach conversion 2 3
  let start = -1
  let done = -1
  meas tran start when v(arm)=$&half fall=$conversion
  meas tran done when v(code_valid)=$&half rise=$conversion
  let cycles = (done - start) / 62.5n
  echo "conversion $conversion: $&cycles clk cycles"
  if start < 0 or done < start or abs(cycles - 11) > 0.1
    echo "error: conversion $conversion took $&cycles clk cycles, not 11"
    quit 1
  end
end
.endc
.end
