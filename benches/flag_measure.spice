* Flag bench measures
.csparam m_first={t_first}
.csparam m_period={1/f_clk}
.csparam m_v66={v66}
.csparam m_vdd={vdd}
.csparam m_vt={vt_n0}

.control
let period = $&m_period
let first = $&m_first
let half_vdd = $&m_vdd / 2
let failures = 0

* dark run: photon offsets from the last of three cycles
let stop1 = first + 3 * period
tran 20p $&stop1 0 20p
let t_cycle = first + 2 * period
let t_end = t_cycle + period - 1p
let cath_lo = -1e30
let cath_hi = -1e30
let t_half = -1
let t_gn = -1
meas tran cath_lo find v(cath) at=t_cycle
meas tran t_gn when v(gn)=$&m_vt rise=1 from=t_cycle to=t_end
meas tran cath_hi max v(cath) from=t_cycle to=t_gn
meas tran t_half when v(cath)=$&m_v66/2 rise=1 from=t_cycle to=t_end
let cath_mid = (cath_lo + cath_hi) / 2
let t_up = -1
let t_down = -1
meas tran t_up when v(cath)=cath_mid rise=1 from=t_cycle to=t_end
meas tran t_down when v(cath)=cath_mid fall=1 from=t_up to=t_end
if t_gn < t_cycle | t_half < t_cycle | t_up < t_cycle | t_down < t_up
  echo "Error: flag measures: the dark cycle lacks an edge of cath or gn"
  quit 1
end
let window_ns = (t_down - t_up) * 1e9
let offset_start = t_half - t_cycle + 100p
let offset_mid = (t_up + t_down) / 2 - t_cycle
let offset_end = t_gn - t_cycle - 100p
print window_ns
print offset_start offset_mid offset_end
alterparam t_start = $&offset_start
alterparam t_mid = $&offset_mid
alterparam t_end = $&offset_end
reset

* photon run: cycles 3, 5 and 7 hold a photon each, the others are dark
let stop2 = first + 9 * period
tran 20p $&stop2 0 20p
let av_delay_ns = -1e9
let missed = 0
let dark_flags = 0
let quench_margin_ns = 1000
let flag_end_ns = 1000
let hold_margin_ns = 1000
foreach cycle 3 5 7
  let t_cycle = first + $cycle * period
  let t_next = t_cycle + period
  let t_photon = -1
  let t_flag = -1
  let t_lo = -1
  let before = 0
  let held = 0
  meas tran t_photon when v(photon)=0.5 rise=1 from=t_cycle to=t_next
  if t_photon < t_cycle
    echo "Error: flag measures: no photon in cycle $cycle"
    let failures = failures + 1
    break
  end
  let t_before = t_photon - 1p
  meas tran before find v(flag) at=t_before
  if before > half_vdd
    echo "Error: flag measures: flag already high before the photon of cycle $cycle"
    let failures = failures + 1
  end
  meas tran t_flag when v(flag)=half_vdd rise=1 from=t_photon to=t_next
  meas tran t_lo when v(xse.dx)=half_vdd rise=1 from=t_photon to=t_next
  let t_hold = t_next - 10p
  meas tran held find v(flag) at=t_hold
  let delay = 1000
  if t_flag > t_photon
    let delay = (t_flag - t_photon) * 1e9
    if held < half_vdd
      echo "Note: flag measures: the flag of cycle $cycle fell before the next clock edge"
      let missed = missed + 1
    end
  else
    let missed = missed + 1
  end
  let lo_ns = 1000
  if t_lo > t_photon
    let lo_ns = (t_lo - t_photon) * 1e9
  end
  let t_aq = -1
  let t_fb = -1
  meas tran t_fb when v(xse.fb)=1.5 fall=1 from=t_photon to=t_next
  meas tran t_aq when v(xse.aq)=1.5 fall=1 from=t_photon to=t_next
  if t_fb > t_photon & t_aq > t_photon
    let hold = (t_aq - t_fb) * 1e9
    if hold < hold_margin_ns
      let hold_margin_ns = hold
    end
  end
  echo "photon cycle $cycle: av_delay_ns = $&delay detector_ns = $&lo_ns"

  * the end photon's flag, from its own clock edge; the next edge comes one period later
  let this = $cycle
  if this = 7 & t_flag > t_photon
    let flag_end_ns = (t_flag - t_cycle) * 1e9
  end
  if delay > av_delay_ns
    let av_delay_ns = delay
  end
end
let av_delay_start_ns = -1
let av_delay_mid_ns = -1
let av_delay_end_ns = -1

* dark cycles: a flag from 1 ns after the edge to the next edge is a false one
foreach cycle 1 2 4 6 8
  let t_cycle = first + $cycle * period
  let t_from = t_cycle + 1n
  let t_next = t_cycle + period - 10p
  let peak = 0
  meas tran peak max v(flag) from=t_from to=t_next

  * the gate must close before the quench trips the detector
  let t_aq = -1
  let t_dt = -1
  meas tran t_aq when v(xse.aq)=1.5 fall=1 from=t_from to=t_next
  meas tran t_dt when v(xse.dx)=1.5 rise=1 from=t_aq to=t_next
  if t_aq > t_from & t_dt > t_aq
    let quench_margin = (t_dt - t_aq) * 1e9
    if quench_margin < quench_margin_ns
      let quench_margin_ns = quench_margin
    end
  end
  if peak > half_vdd
    let dark_flags = dark_flags + 1
    echo "Note: flag measures: flag in dark cycle $cycle"
  end
end
if failures > 0
  echo "Error: flag measures: the photon run could not be measured"
else
  print av_delay_ns
  print missed
  print dark_flags
  print quench_margin_ns
  print hold_margin_ns
  print flag_end_ns
end
.endc
