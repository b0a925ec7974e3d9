* Window bench measures
.csparam m_first={t_first}
.csparam m_period={1/f_clk}
.csparam m_dark={n_dark}
.csparam m_vdd={vdd}

.control
run
let failures = 0
let period = $&m_period
let n_dark = $&m_dark
let window_min_ns = 1e9
let swing_v = 1e9
let charge_gap_ns = 1e9
let charge_tail_ns = -1e9
let rise_95_ns = -1e9
let flag_mid = $&m_vdd / 2
let dark_flags = 0
let dark_rises = 0
let flag_broken = 0
let cycle = 0

repeat $&m_dark
  let t_cycle = $&m_first + cycle * period
  let t_before = t_cycle - 1p
  let t_end = t_cycle + period - 1p

  * levels of cath, gp and gn
  let cath_lo = -1e30
  let cath_next = -1e30
  let gp_hi = -1e30
  let gp_lo = -1e30
  let gn_hi = -1e30
  let gn_lo = -1e30
  meas tran cath_lo find v(cath) at=t_before
  meas tran cath_next find v(cath) at=t_end
  meas tran gp_hi find v(gp) at=t_before
  meas tran gp_lo min v(gp) from=t_cycle to=t_end
  meas tran gn_hi find v(gn) at=t_before
  meas tran gn_lo min v(gn) from=t_cycle to=t_end
  if cath_lo < -1e29 | cath_next < -1e29 | gp_hi < -1e29 | gp_lo < -1e29 | gn_hi < -1e29 | gn_lo < -1e29
    let failures = failures + 1
    echo "Error: window measures: levels of cycle $&cycle could not be read"
    break
  end
  if gp_hi - gp_lo < 1
    let failures = failures + 1
    echo "Error: window measures: gp has no second level in cycle $&cycle"
    break
  end
  if gn_lo > 1
    let failures = failures + 1
    echo "Error: window measures: gn never fell in cycle $&cycle"
    break
  end
  let gp_mid = (gp_hi + gp_lo) / 2

  * P0 off and N0 on; a gn that stays low never turns N0 on, and the cycle runs to its end
  let t_gp = -1
  let t_gn = -1
  meas tran t_gp when v(gp)=gp_mid rise=1 from=t_cycle to=t_end
  if gn_hi - gn_lo > 1
    let gn_mid = (gn_hi + gn_lo) / 2
    meas tran t_gn when v(gn)=gn_mid rise=1 from=t_cycle to=t_end
  end
  let t_quench = t_end
  if t_gn > t_cycle
    let t_quench = t_gn
  end
  let cath_hi = -1e30
  meas tran cath_hi max v(cath) from=t_cycle to=t_quench
  if cath_hi < -1e29
    let failures = failures + 1
    echo "Error: window measures: cath's high level of cycle $&cycle could not be read"
    break
  end

  * window at the midpoint of cath's own levels; a cath that starts the cycle high was never
  * quenched, so the window is still open
  let cath_mid = (cath_lo + cath_hi) / 2
  let t_up = -1
  let t_down = -1
  let window = 1000
  if cath_hi - cath_lo > 1
    meas tran t_up when v(cath)=cath_mid rise=1 from=t_cycle to=t_end
  end
  if t_up > t_cycle
    meas tran t_down when v(cath)=cath_mid fall=1 from=t_up to=t_end
  end
  if t_up > t_cycle & t_down > t_up
    let window = (t_down - t_up) * 1e9
  end
  if window < window_min_ns
    let window_min_ns = window
  end

  let swing = cath_hi - cath_next
  if swing < swing_v
    let swing_v = swing
  end

  * charge gap and tail; an edge that never comes gives a gap or tail of 1000 ns
  let gap = 1000
  if t_gp > t_cycle & t_gn > t_cycle
    let gap = (t_gn - t_gp) * 1e9
  end
  if t_gp <= t_cycle
    echo "Note: window measures: cycle $&cycle: gp never rose through its midpoint"
  end
  if t_gn <= t_cycle
    echo "Note: window measures: cycle $&cycle: gn never rose through its midpoint"
  end
  if gap < charge_gap_ns
    let charge_gap_ns = gap
  end
  let v_95 = cath_lo + 0.95 * (cath_hi - cath_lo)
  let t_95 = -1
  if t_up > t_cycle
    meas tran t_95 when v(cath)=v_95 rise=1 from=t_cycle to=t_end
  end
  let tail = 1000
  if t_gp > t_cycle & t_95 > t_cycle
    let tail = (t_gp - t_95) * 1e9
  end
  if t_95 <= t_cycle
    echo "Note: window measures: cycle $&cycle: cath never rose through 95 % of its high level"
  end
  if tail > charge_tail_ns
    let charge_tail_ns = tail
  end

  * midpoint to 95 %, for the start photon's hand estimate
  let rise = 1000
  if t_up > t_cycle & t_95 > t_up
    let rise = (t_95 - t_up) * 1e9
  end
  if rise > rise_95_ns
    let rise_95_ns = rise
  end

  * flag raised in a dark cycle, or still high from before it
  let flag_hi = -1e30
  meas tran flag_hi max v(flag) from=t_cycle to=t_end
  if flag_hi < -1e29
    let flag_broken = 1
  end
  if flag_hi > flag_mid
    let dark_flags = dark_flags + 1
    echo "Note: window measures: cycle $&cycle: flag high in a dark cycle"
  end
  let t_flag_rise = -1
  if flag_hi > flag_mid
    meas tran t_flag_rise when v(flag)=flag_mid rise=1 from=t_cycle to=t_end
  end
  if t_flag_rise > t_cycle
    let dark_rises = dark_rises + 1
  end

  let half_last = cath_mid
  let gn_last = -1
  if gn_hi - gn_lo > 1
    let gn_last = (gn_hi + gn_lo) / 2
  end
  let cycle = cycle + 1
end

if failures > 0
  echo "Error: window measures: the dark cycles could not be measured"
else
  * mean supply currents over the dark cycles after the first
  let t_from = $&m_first + period
  let t_to = $&m_first + n_dark * period
  meas tran i_os avg i(vvos) from=t_from to=t_to
  meas tran i_il avg i(vvil) from=t_from to=t_to
  meas tran i_dd avg i(vvdd) from=t_from to=t_to
  meas tran i_33 avg i(vv33) from=t_from to=t_to
  meas tran i_66 avg i(vv66) from=t_from to=t_to
  let i_oneshot_ua = -i_os * 1e6
  let i_interlock_ua = -i_il * 1e6
  let i_vdd_ua = -i_dd * 1e6
  let i_v33_ua = -i_33 * 1e6
  let i_v66_ua = -i_66 * 1e6
  print window_min_ns
  print swing_v
  print charge_gap_ns
  print charge_tail_ns
  print rise_95_ns
  print i_oneshot_ua
  print i_interlock_ua
  print i_vdd_ua
  print i_v33_ua
  print i_v66_ua

  * a window that never closes leaves cath high, so no photon cycle can start
  if window_min_ns > 999
    echo "Note: window measures: a dark window never closed, so the photon cycles count as failed"
    let start_trip_ns = 1000
    let window_missed = 1
    print start_trip_ns
    print dark_flags
    print window_missed
  else

  * the photon cycle; photon_after_half_ns is where the photon met cath's rise
  let t_cycle = $&m_first + n_dark * period
  let t_end = t_cycle + period - 1p
  let t_photon = -1
  let t_half = -1
  meas tran t_photon when v(photon)=0.5 rise=1 from=t_cycle to=t_end
  meas tran t_half when v(cath)=half_last rise=1 from=t_cycle to=t_end
  if t_photon < t_cycle
    echo "Error: window measures: no photon in the photon cycle"
  else
    let t_trip = -1
    meas tran t_trip when v(cath)=2.0 fall=1 td=t_photon
    let start_trip_ns = 1000
    if t_trip > t_photon
      let start_trip_ns = (t_trip - t_photon) * 1e9
    end
    print start_trip_ns
    if t_half > t_cycle
      let photon_after_half_ns = (t_photon - t_half) * 1e9
      print photon_after_half_ns
    end
  end

  * the mid-window photon's cycle; a flag already high at the photon sees nothing
  let t_cycle = $&m_first + (n_dark + 1) * period
  let t_end = t_cycle + period - 1p
  let t_photon = -1
  meas tran t_photon when v(photon)=0.5 rise=1 from=t_cycle to=t_end
  let flag_at = -1e30
  if t_photon > t_cycle
    meas tran flag_at find v(flag) at=t_photon
  end
  if flag_at < -1e29
    let flag_broken = 1
  end
  if t_photon < t_cycle
    echo "Error: window measures: no photon in the mid-window photon cycle"
  else
    if flag_broken > 0
      echo "Error: window measures: the flag could not be read"
    else
      let t_flag = -1
      if flag_at < flag_mid
        meas tran t_flag when v(flag)=flag_mid rise=1 from=t_photon to=t_end
      else
        echo "Note: window measures: the flag was already high at the mid-window photon"
      end
      * with flags raised in the dark cycles, a flag after gn's rise may be the quench's own
      let t_gn = -1
      if gn_last > 0 & t_flag > t_photon
        meas tran t_gn when v(gn)=gn_last rise=1 from=t_photon to=t_end
      end
      if dark_rises > 0 & t_gn > t_photon & t_flag > t_gn
        echo "Note: window measures: the flag rose after gn, as it does in the dark cycles"
        let t_flag = -1
      end
      let window_missed = 0
      if t_flag < t_photon
        let window_missed = 1
        echo "Note: window measures: the mid-window photon raised no flag"
      end
      print dark_flags
      print window_missed
    end
  end
  end
end
.endc
