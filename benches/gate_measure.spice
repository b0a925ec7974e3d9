* Gate bench measures
.csparam m_start={t_start}
.csparam m_period={1/f_clk}
.csparam m_cycles={n_cycles}
.csparam m_vdd={vdd}
.csparam m_v33={v33}
.csparam m_v66={v66}

.control
let failures = 0
let period = $&m_period
let flag_mid = $&m_vdd / 2
let swing_v = 1e9
let slew_rise_vns = 1e9
let slew_fall_vns = 1e9
let dark_flags = 0
let cycle = 0

repeat $&m_cycles
  let t_cycle = $&m_start + cycle * period
  let t_before = t_cycle - 1p
  let t_end = t_cycle + period - 1p

  * levels of cath and the flag
  let cath_lo = -1e30
  let cath_hi = -1e30
  let cath_next = -1e30
  let flag_hi = -1e30
  meas tran cath_lo find v(cath) at=t_before
  meas tran cath_hi max v(cath) from=t_cycle to=t_end
  meas tran cath_next find v(cath) at=t_end
  meas tran flag_hi max v(flag) from=t_cycle to=t_end
  if cath_lo < -1e29 | cath_hi < -1e29 | cath_next < -1e29
    let failures = failures + 1
    echo "Error: gate measures: cath's levels of cycle $&cycle could not be read"
    break
  end
  if flag_hi < -1e29
    let failures = failures + 1
    echo "Error: gate measures: the flag of cycle $&cycle could not be read"
    break
  end

  * flag raised, or still high from before the cycle
  if flag_hi > flag_mid
    let dark_flags = dark_flags + 1
    echo "Note: gate measures: cycle $&cycle: flag high in a dark cycle"
  end

  let swing = cath_hi - cath_next
  if swing < swing_v
    let swing_v = swing
  end

  * rising edge, 20 to 80 % of this cycle's levels
  let t20r = -1
  let t80r = -1
  let slew = 0
  if cath_hi - cath_lo > 1
    let v_20 = cath_lo + 0.2 * (cath_hi - cath_lo)
    let v_80 = cath_lo + 0.8 * (cath_hi - cath_lo)
    meas tran t20r when v(cath)=v_20 rise=1 from=t_cycle to=t_end
    meas tran t80r when v(cath)=v_80 rise=1 from=t_cycle to=t_end
  end
  if t20r > t_cycle & t80r > t20r
    let slew = 0.6 * (cath_hi - cath_lo) / (t80r - t20r) / 1e9
  else
    echo "Note: gate measures: cycle $&cycle: cath never rose from 20 to 80 %"
  end
  if slew < slew_rise_vns
    let slew_rise_vns = slew
  end

  * falling edge after the peak, 80 to 20 % down to the next cycle's start
  let t80f = -1
  let t20f = -1
  let slew = 0
  if t80r > t_cycle & cath_hi - cath_next > 1
    let v_80 = cath_next + 0.8 * (cath_hi - cath_next)
    let v_20 = cath_next + 0.2 * (cath_hi - cath_next)
    meas tran t80f when v(cath)=v_80 fall=1 from=t80r to=t_end
  end
  if t80f > t_cycle
    meas tran t20f when v(cath)=v_20 fall=1 from=t80f to=t_end
  end
  if t80f > t_cycle & t20f > t80f
    let slew = 0.6 * (cath_hi - cath_next) / (t20f - t80f) / 1e9
  else
    echo "Note: gate measures: cycle $&cycle: cath never fell from 80 to 20 %"
  end
  if slew < slew_fall_vns
    let slew_fall_vns = slew
  end

  let cycle = cycle + 1
end

* mean power of the supplies and the window pin over the same cycles
if failures = 0
  let t_from = $&m_start
  let t_to = $&m_start + $&m_cycles * period
  let i_dd = 1e30
  let i_iw = 1e30
  let i_33 = 1e30
  let i_66 = 1e30
  meas tran i_dd avg i(vvdd) from=t_from to=t_to
  meas tran i_iw avg i(vviwin) from=t_from to=t_to
  meas tran i_33 avg i(vv33) from=t_from to=t_to
  meas tran i_66 avg i(vv66) from=t_from to=t_to
  if i_dd > 1e29 | i_iw > 1e29 | i_33 > 1e29 | i_66 > 1e29
    let failures = failures + 1
    echo "Error: gate measures: a supply current could not be read"
  end
end

if failures > 0
  echo "Error: gate measures: the dark cycles could not be measured"
else
  let power_mw = -($&m_vdd * (i_dd + i_iw) + $&m_v33 * i_33 + $&m_v66 * i_66) * 1e3
  let i66_ua = -i_66 * 1e6
  print swing_v
  print slew_rise_vns
  print slew_fall_vns
  print dark_flags
  print power_mw
  print i66_ua
end
.endc
