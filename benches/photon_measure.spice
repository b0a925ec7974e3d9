* Photon bench measures
.csparam m_first={t_first}
.csparam m_period={1/f_clk}
.csparam m_vdd={vdd}
.csparam m_v33={v33}
.csparam m_v66={v66}

.control
let failures = 0
let period = $&m_period
let flag_mid = $&m_vdd / 2
let cath_mid = $&m_v66 / 2
let av_delay_ns = -1e9
let missed = 0
let place = vector(3)

* a flag raised in the dark cycle before the photons, which cannot then be told from a photon's
* flag once gn has risen; a flag that is only still high from the operating point is reset by
* the first clock edge and raises nothing
let t_dark = $&m_first
let t_dark_end = t_dark + period - 1p
let t_dark_flag = -1
meas tran t_dark_flag when v(flag)=flag_mid rise=1 from=t_dark to=t_dark_end
let dark_flag = 0
if t_dark_flag > t_dark
  let dark_flag = 1
  echo "Note: photon measures: the flag rose in the dark cycle; flags after gn's rise count as missed photons"
end

let cycle = 1

* cycles 1 to 3 hold the start, middle and end photons
repeat 3
  let t_cycle = $&m_first + cycle * period
  let t_end = t_cycle + period - 1p

  * photon, and the window's edges around it
  let t_photon = -1
  let t_half = -1
  let t_gn = -1
  meas tran t_photon when v(photon)=0.5 rise=1 from=t_cycle to=t_end
  meas tran t_half when v(cath)=cath_mid rise=1 from=t_cycle to=t_end
  meas tran t_gn when v(gn)=v(vt_n0) rise=1 from=t_cycle to=t_end
  if t_photon < t_cycle
    let failures = failures + 1
    echo "Error: photon measures: no photon in cycle $&cycle"
    break
  end
  if t_half < t_cycle | t_gn < t_half
    let failures = failures + 1
    echo "Error: photon measures: cycle $&cycle has no window from cath's half swing to gn at N0's threshold"
    break
  end
  if t_photon < t_half | t_photon > t_gn
    let failures = failures + 1
    echo "Error: photon measures: the photon of cycle $&cycle lies outside the window"
    break
  end
  if cycle = 1
    let place[0] = (t_photon - t_half) * 1e9
  end
  if cycle = 2
    let place[1] = (t_photon - t_half) / (t_gn - t_half)
  end
  if cycle = 3
    let place[2] = (t_gn - t_photon) * 1e9
  end

  * flag through half vdd before the next clock edge; a flag already high sees nothing
  let flag_at = -1e30
  meas tran flag_at find v(flag) at=t_photon
  if flag_at < -1e29
    let failures = failures + 1
    echo "Error: photon measures: the flag of cycle $&cycle could not be read"
    break
  end
  let t_flag = -1
  if flag_at < flag_mid
    meas tran t_flag when v(flag)=flag_mid rise=1 from=t_photon to=t_end
  else
    echo "Note: photon measures: cycle $&cycle: the flag was already high at the photon"
  end
  if dark_flag > 0 & t_flag > t_gn
    echo "Note: photon measures: cycle $&cycle: the flag rose after gn, as it does in the dark cycle"
    let t_flag = -1
  end
  let delay = 1000
  if t_flag > t_photon
    let delay = (t_flag - t_photon) * 1e9
  else
    let missed = missed + 1
    echo "Note: photon measures: cycle $&cycle: missed photon"
  end
  if delay > av_delay_ns
    let av_delay_ns = delay
  end

  let cycle = cycle + 1
end

* mean power over the photon cycles
if failures = 0
  let t_from = $&m_first + period
  let t_to = $&m_first + 4 * period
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
    echo "Error: photon measures: a supply current could not be read"
  end
end

if failures > 0
  echo "Error: photon measures: the photon cycles could not be measured"
else
  let power_mw = -($&m_vdd * (i_dd + i_iw) + $&m_v33 * i_33 + $&m_v66 * i_66) * 1e3
  let start_after_half_ns = place[0]
  let mid_fraction = place[1]
  let end_before_gn_ns = place[2]
  print av_delay_ns
  print missed
  print power_mw
  print start_after_half_ns
  print mid_fraction
  print end_before_gn_ns
end
.endc
