* stack bench measures
* Per cycle k, v_lo is cath just before cycle k starts (N0 still on) and v_hi is cath
* just before quench k. The swing is v_hi minus v_lo of the next cycle, and the slews
* run from 20 to 80 % between those levels, least of the four cycles. An edge that
* never reaches a threshold counts as a slew of 0. A level that can't be read stops
* the figures and prints an error instead. cath_high_v is the last cycle's high level, for
* the stack model. rise_low_v, rise_high_v, fall_high_v and fall_low_v are the levels of the
* cycle that gave each least slew, for the slew hand check.
.csparam m_start={t_start}
.csparam m_period={1/f_clk}
.csparam m_window={t_window}

.control
run
let failures = 0
let swing_v = 1e9
let slew_rise_vns = 1e9
let slew_fall_vns = 1e9
let rise_low_v = 0
let rise_high_v = 0
let fall_high_v = 0
let fall_low_v = 0
let cycle = 0

* level before the first cycle
let t_lo = $&m_start - 1p
let cath_lo = -1e30
meas tran cath_lo find v(cath) at=t_lo
if cath_lo < -1e29
  let failures = failures + 1
end
let v_lo = cath_lo

repeat 4
  * levels of this cycle
  let t_hi = $&m_start + cycle * $&m_period + $&m_window - 1p
  let t_next = $&m_start + (cycle + 1) * $&m_period - 1p
  let cath_hi = -1e30
  let cath_next = -1e30
  meas tran cath_hi find v(cath) at=t_hi
  meas tran cath_next find v(cath) at=t_next
  if cath_hi < -1e29
    let failures = failures + 1
  end
  if cath_next < -1e29
    let failures = failures + 1
  end
  let v_hi = cath_hi
  let v_next = cath_next
  if v_hi - v_next < swing_v
    let swing_v = v_hi - v_next
  end

  * rising edge after the cycle starts
  let t_from = t_lo + 1p
  let v_20 = v_lo + 0.2 * (v_hi - v_lo)
  let v_80 = v_lo + 0.8 * (v_hi - v_lo)
  let t20r = -1
  let t80r = -1
  meas tran t20r when v(cath)=v_20 rise=1 td=t_from
  meas tran t80r when v(cath)=v_80 rise=1 td=t_from
  let slew = 0
  if t20r > 0 & t80r > t20r
    let slew = 0.6 * (v_hi - v_lo) / (t80r - t20r) / 1e9
  end
  if slew < slew_rise_vns
    let slew_rise_vns = slew
    let rise_low_v = v_lo
    let rise_high_v = v_hi
  end

  * falling edge after the quench starts
  let t_from = t_hi + 1p
  let v_80 = v_next + 0.8 * (v_hi - v_next)
  let v_20 = v_next + 0.2 * (v_hi - v_next)
  let t80f = -1
  let t20f = -1
  meas tran t80f when v(cath)=v_80 fall=1 td=t_from
  meas tran t20f when v(cath)=v_20 fall=1 td=t_from
  let slew = 0
  if t80f > 0 & t20f > t80f
    let slew = 0.6 * (v_hi - v_next) / (t20f - t80f) / 1e9
  end
  if slew < slew_fall_vns
    let slew_fall_vns = slew
    let fall_high_v = v_hi
    let fall_low_v = v_next
  end

  let v_lo = v_next
  let t_lo = t_next
  let cycle = cycle + 1
end

if failures > 0
  echo "Error: stack measures: $&failures cathode levels could not be read"
else
  let cath_high_v = v_hi
  print swing_v
  print slew_rise_vns
  print slew_fall_vns
  print cath_high_v
  print rise_low_v
  print rise_high_v
  print fall_high_v
  print fall_low_v
end
.endc
