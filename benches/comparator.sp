Comparator: preamp and StrongARM latch over the input common mode, offset by bisection

* the other benches run on KLU, which has no .noise analysis; device bypass stays off, as in every
* deck, since it moved the bisected offsets by up to 20 uV
.option sparse bypass=0

* supplies and bias from the reference, so the tail follows the corner
Vsupply vdd 0 {vdd}
Vpre vdd vdd_pre 0
xref vdd 0 ib_spare ibias iref

* top plates: 4.7 pF of mim behind the DAC drive, 5.3 pF at the high capacitor corner
* The input is the dc pair vdp and vdn about vcm. The step sources add 0.25 mV a side from
* the second clock cycle on, alternately, so the transient runs of the offset search see none.
Vcm cm 0 0.25
Vdp mid_p cm dc 0 ac 0.5
Vdn cm mid_n dc 0 ac 0.5
Vstepp drive_p mid_p pwl(0 0 40n 0 41n 0.25m 102.5n 0.25m 103.5n 0 165n 0 166n 0.25m 227.5n 0.25m 228.5n 0)
Vstepn mid_n drive_n pwl(0 0 40n 0 41n 0.25m 102.5n 0.25m 103.5n 0 165n 0 166n 0.25m 227.5n 0.25m 228.5n 0)
Rdacp drive_p topp 500 noisy=0
Rdacn drive_n topn 500 noisy=0
xctopp topp 0 sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6 mult=6 m=6
xctopn topn 0 sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6 mult=6 m=6

* clock and enable
Vclk clk_drive 0 pulse(0 {vdd} 2n 1n 1n 30.25n 62.5n)
Rclk clk_drive clk 50
Ven en_drive 0 {vdd}
Ren en_drive cmp_en 1k

Vinp topp pin_p 0
Xpre vdd_pre 0 pin_p topn pre_p pre_n ibias preamp
Xlatch vdd 0 pre_p pre_n clk cmp_en outp outn strongarm

* sequencer input: 5 fF of wiring, the bridge itself draws nothing
Coutp outp 0 5f
Coutn outn 0 5f

.control
set levels = ( 0.03 0.15 0.25 0.35 0.47 0.55 )
set names = ( cm030 cm150 cm250 cm350 cm470 cm550 )
set gain_min = 1e9
set bw_min = 1e12
set noise_max = 0
set noise_50k_max = 0
set delay_max = 0
set kick_max = 0
set fit = ( 0 )
set position = 1

foreach level $levels
  set name = $names[$position]
  alter vcm dc = $level
  alter vdp dc = 0
  alter vdn dc = 0

  * gain, bandwidth and input capacitance with the latch in reset
  op
  let vsd = v(xpre.common) - (v(pre_p) + v(pre_n))/2
  set pair_vsd = "$&vsd"
  let tail = v(vdd) - v(xpre.common)
  set tail_vsd = "$&tail"
  ac dec 20 1k 10g
  let ratio = mag(v(pre_p) - v(pre_n))/mag(v(topp) - v(topn))
  let gain = -1
  let bw = -1
  meas ac gain find ratio at=1k > /dev/null
  let corner = gain/sqrt(2)
  meas ac bw when ratio=corner fall=1 > /dev/null
  if gain le 0
    echo "error: no preamp gain at common mode $level V"
    quit 1
  end
  if bw le 0
    echo "error: no -3 dB point at common mode $level V"
    quit 1
  end
  let cin = imag(i(vinp)/v(topp))/(2*pi*frequency)
  let cin_f = -1
  meas ac cin_f find cin at=1meg > /dev/null
  if cin_f le 0
    echo "error: no input capacitance at common mode $level V"
    quit 1
  end
  set gain = "$&gain"
  set bw = "$&bw"
  set cin = "$&cin_f"

  * preamp noise with the latch load, referred to the input by the dc gain
  noise v(pre_p, pre_n) vdp dec 20 244 10g
  let noise_in = onoise_total/$gain*1000
  set noise = "$&noise_in"
  noise v(pre_p, pre_n) vdp dec 20 50k 10g
  let noise_in = onoise_total/$gain*1000
  set noise_50k = "$&noise_in"

  * offset: clocked decision of one cycle from the operating point, bisected over +/-20 mV, or
  * over +/-0.5 mV about the last common mode's offset, which needs five fewer decisions for the
  * same step; the wide range is taken again if the narrow one does not hold the offset
  set low = -0.02
  set high = 0.02
  set steps = 15
  set narrow = 0
  if $position gt 1
    let low_try = $offset - 0.0005
    let high_try = $offset + 0.0005
    set low = "$&low_try"
    set high = "$&high_try"
    set steps = 10
    set narrow = 1
  end
  set count = 0
  while $count lt $steps
    if $count = 0
      let trial = $low
    else
      if $count = 1
        let trial = $high
      else
        let trial = ($low + $high)/2
      end
    end
    let half = trial/2
    alter vdp dc = $&half
    alter vdn dc = $&half
    set trial = "$&trial"
    tran 10p 30n 0 100p
    let last = length(time) - 1
    let split = v(xlatch.latch_p)[last] - v(xlatch.latch_n)[last]
    let resolved = abs(split) gt 0.5*v(vdd)[0]
    let upper = split gt 0
    let widen = 0
    if resolved = 0
      * a tie is the threshold itself, unless it happens at the ends of the range
      if $count lt 2
        if $narrow = 0
          echo "error: no decision at $trial V, common mode $level V"
          quit 1
        end
        let widen = 1
      else
        set low = $trial
        set high = $trial
        set count = $steps
      end
    else
      if $count = 0
        if upper = 1
          if $narrow = 0
            echo "error: offset beyond -20 mV at common mode $level V"
            quit 1
          end
          let widen = 1
        end
      end
      if $count = 1
        if upper = 0
          if $narrow = 0
            echo "error: offset beyond 20 mV at common mode $level V"
            quit 1
          end
          let widen = 1
        end
      end
    end
    if widen = 1
      set low = -0.02
      set high = 0.02
      set steps = 15
      set narrow = 0
      set count = -1
    else
      if $count ge 2
        if upper = 1
          set high = $trial
        else
          set low = $trial
        end
      end
    end
    let count = $count + 1
    set count = "$&count"
  end
  let offset = ($low + $high)/2
  let offset_mv = offset*1000
  set offset = "$&offset"
  echo "offset_{$name}_mv = $&offset_mv"
  if $position le 5
    set fit = ( $fit $&offset_mv )
  end

  * decision time for 0.25 mV each side of the offset, sign alternating every cycle
  if $level = 0.03 | $level = 0.25 | $level = 0.55
    let half = offset/2 - 0.125e-3
    alter vdp dc = $&half
    alter vdn dc = $&half
    tran 10p 312.5n 0 100p
    let mid = v(vdd)[0]/2
    let top = v(vdd)[0]*0.9
    let bottom = v(vdd)[0]*0.1
    let delay = 0
    let k = 2
    while k le 5
      let edge = -1
      let rise = -1
      let fall = -1
      meas tran edge when v(clk)=$&mid rise=$&k > /dev/null
      if k % 2 = 0
        meas tran rise when v(outp)=$&top rise=1 td=$&edge > /dev/null
        meas tran fall when v(outn)=$&bottom fall=1 td=$&edge > /dev/null
      else
        meas tran rise when v(outn)=$&top rise=1 td=$&edge > /dev/null
        meas tran fall when v(outp)=$&bottom fall=1 td=$&edge > /dev/null
      end
      if edge lt 0 | rise lt 0 | fall lt 0
        echo "error: no decision in cycle $&k at common mode $level V"
        quit 1
      end
      let settle = rise
      if fall gt rise
        let settle = fall
      end
      if settle - edge gt delay
        let delay = settle - edge
      end
      let k = k + 1
    end
    let delay_ns = delay*1e9
    echo "delay_{$name}_ns = $&delay_ns"
    if delay_ns gt $delay_max
      set delay_max = "$&delay_ns"
    end

    * kickback: swing of the top-plate difference while the first cycle decides
    let kick_high = -1
    let kick_low = 1
    let plates = v(topp) - v(topn)
    meas tran kick_high max plates from=2n to=32n > /dev/null
    meas tran kick_low min plates from=2n to=32n > /dev/null
    if kick_high lt kick_low
      echo "error: no top-plate swing at common mode $level V"
      quit 1
    end
    let kick_uv = (kick_high - kick_low)*1e6
    if kick_uv gt $kick_max
      set kick_max = "$&kick_uv"
    end

    if $level = 0.25
      let ipre = -1
      meas tran ipre avg i(vpre) from=2n to=252n > /dev/null
      if ipre le 0
        echo "error: no preamp current"
        quit 1
      end
      let ipre_ua = ipre*1e6
      echo "ipre_ua = $&ipre_ua"
    end
  end

  echo "gain_{$name} = $gain"
  let bw_mhz = $bw/1e6
  echo "bw_{$name}_mhz = $&bw_mhz"
  echo "noise_{$name}_mv = $noise"
  let cin_ff = $cin*1e15
  echo "cin_{$name}_ff = $&cin_ff"
  if $gain lt $gain_min
    set gain_min = $gain
  end
  if $bw lt $bw_min
    set bw_min = $bw
  end
  if $noise gt $noise_max
    set noise_max = $noise
  end
  if $noise_50k gt $noise_50k_max
    set noise_50k_max = $noise_50k
  end
  if $level = 0.55
    let tail_mv = $tail_vsd*1000
    echo "tail_vsd_cm550_mv = $&tail_mv"
  end
  if $level = 0.03
    let pair_mv = $pair_vsd*1000
    echo "pair_vsd_cm030_mv = $&pair_mv"
  end
  let position = $position + 1
  set position = "$&position"
end

* bow: largest deviation from the least-squares line over 0.03 to 0.47 V
let x = vector(5)
let y = vector(5)
let x[0] = 0.03
let x[1] = 0.15
let x[2] = 0.25
let x[3] = 0.35
let x[4] = 0.47
let k = -1
foreach value $fit
  if k ge 0
    let y[k] = $value
  end
  let k = k + 1
end
if k ne 5
  echo "error: $&k offsets for the fit, 5 expected"
  quit 1
end
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm)*(y - ym))/mean((x - xm)^2)
let residual = y - ym - slope*(x - xm)
let offset_bow_mv = vecmax(abs(residual))
let offset_slope_mv_per_v = abs(slope)
echo "offset_bow_mv = $&offset_bow_mv"
echo "offset_slope_mv_per_v = $&offset_slope_mv_per_v"
echo "gain_min = $gain_min"
let bw_min_mhz = $bw_min/1e6
echo "bw_min_mhz = $&bw_min_mhz"
echo "noise_max_mv = $noise_max"
echo "noise_50k_max_mv = $noise_50k_max"
echo "delay_ns = $delay_max"
echo "kickback_uv = $kick_max"
.endc

.end
