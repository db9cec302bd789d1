power_gates: the sequencer's gate netlist alone, driven as in the channel run of power.sp
.param t_period=1u t_first=0.3u t_quarter=0.25u t_high=0.499u chopped=0 t_release=0.05u

* The standard cells' flip-flops at the default tolerance of 1e-3 missed a transition of D now and
* then, and a conversion took 9 or 12 clk cycles instead of 11. At 3e-4 they did not.
.option reltol=3e-4

vsup vdd 0 {vdd}
vgnd vss 0 0
.include clocks.spice

* sequencer from make sequencer-netlist, fed through its own ammeter
* The kit's cell netlists carry no junction areas and the gate netlist has no wire loads,
* so the sequencer's share reads low.
vlogic vdd vdd_logic 0
xseq vdd_logic vss clk rst_n sampled chop_en cmp_p cmp_n clk_i clk_q arm sel_q chop cmp_en
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid code_q code_chop code_untimed sequencer_gates

.control
save i(vlogic) v(vdd) v(arm) v(code_valid) v(dp0) v(dn0)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 1n 1.35u 0 10n

let logic_w = v(vdd) * i(vlogic)
meas tran plogic avg logic_w from=0.3u to=1.3u
let sequencer_mw = plogic * 1000

* the conversion in the window: arm falls, code_valid rises, and one lsb decision on dp0 or dn0
let half = v(vdd)[0] / 2
let points = length(time)
let later = time[1, points - 1]
let inside = (later ge 0.3u) * (later le 1.3u)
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
    let time_now = later[index] * 1e9
    echo "gate code $&code_now at $&time_now ns"
  end
  let index = index + 1
end

print sequencer_mw conversions codes_out lsb_decisions
if abs(conversions - 1) > 0.5 or abs(codes_out - 1) > 0.5 or abs(lsb_decisions - conversions) > 0.5
  echo "error: the gate netlist did not convert (conversions $&conversions, codes $&codes_out, lsb decisions $&lsb_decisions)"
  quit 1
end

* the conversion takes eleven clk cycles from arm falling to code_valid
foreach conversion 1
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
