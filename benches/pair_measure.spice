* shifter pair measures
* The bench drives low-going charge pulses into the D18 input d18 of an ls_3v3 whose output in
* feeds ls_6v6, whose output is out. Cycle 0 is the first edge after the operating point, cycle 1
* is timed, cycles 1 to 3 give the mean v66 current, and from cycle m_sweep on one pulse a cycle
* sweeps the width from 0.6 to 2.0 ns. Each delay runs from a signal's own midpoint to the
* output's own midpoint, both read on cycle 1 just before the pulse, just before its rising edge
* and just before the next pulse. Levels less than 1 V apart are one level, and then the figures
* stop with an error, as they do when a level can't be read. An edge that never arrives counts
* as 1000 ns, and so does a sweep pulse that never reaches out.
.csparam m_start={t_start}
.csparam m_period={1/f_clk}
.csparam m_charge={t_charge}
.csparam m_sweep={n_sweep}
.csparam m_vdd={vdd}
.csparam m_v33={v33}
.csparam m_v66={v66}

.control
run
let failures = 0
let period = $&m_period
let t_first = $&m_start
let t_timed = $&m_start + period

* levels of cycle 1: before the pulse, before its rising edge, before the next pulse
let t_before = t_timed - 1p
let t_low = t_timed + $&m_charge - 1p
let t_after = t_timed + period - 1p
let d18_before = -1e30
let d18_low = -1e30
let in_before = -1e30
let in_low = -1e30
let in_after = -1e30
let out_before = -1e30
let out_low = -1e30
let out_after = -1e30
meas tran d18_before find v(d18) at=t_before
meas tran d18_low find v(d18) at=t_low
meas tran in_before find v(in) at=t_before
meas tran in_low find v(in) at=t_low
meas tran in_after find v(in) at=t_after
meas tran out_before find v(out) at=t_before
meas tran out_low find v(out) at=t_low
meas tran out_after find v(out) at=t_after
if d18_before < -1e29 | d18_low < -1e29
  let failures = failures + 1
end
if in_before < -1e29 | in_low < -1e29 | in_after < -1e29
  let failures = failures + 1
end
if out_before < -1e29 | out_low < -1e29 | out_after < -1e29
  let failures = failures + 1
end

* one level only: no midpoint
if failures = 0
  if in_before - in_low < 1 | in_after - in_low < 1
    echo "Error: pair measures: the input has no second level"
    let failures = failures + 1
  end
  if out_before - out_low < 1 | out_after - out_low < 1
    echo "Error: pair measures: the output has no second level"
    let failures = failures + 1
  end
end

if failures > 0
  echo "Error: pair measures: $&failures levels could not be used"
else
  let d18_mid = (d18_before + d18_low) / 2
  let in_mid_fall = (in_before + in_low) / 2
  let in_mid_rise = (in_low + in_after) / 2
  let out_mid_fall = (out_before + out_low) / 2
  let out_mid_rise = (out_low + out_after) / 2

  * delays of ls_6v6 and of the pair, cycle 1
  let t_from = t_timed - 100p
  let d_fall = -1
  let d_rise = -1
  let p_fall = -1
  let p_rise = -1
  meas tran d_fall trig v(in) val=in_mid_fall fall=1 td=t_from targ v(out) val=out_mid_fall fall=1 td=t_from
  meas tran d_rise trig v(in) val=in_mid_rise rise=1 td=t_from targ v(out) val=out_mid_rise rise=1 td=t_from
  meas tran p_fall trig v(d18) val=d18_mid fall=1 td=t_from targ v(out) val=out_mid_fall fall=1 td=t_from
  meas tran p_rise trig v(d18) val=d18_mid rise=1 td=t_from targ v(out) val=out_mid_rise rise=1 td=t_from
  let delay_fall_ns = 1000
  let delay_rise_ns = 1000
  let pair_fall_ns = 1000
  let pair_rise_ns = 1000
  if d_fall > 0
    let delay_fall_ns = d_fall * 1e9
  end
  if d_rise > 0
    let delay_rise_ns = d_rise * 1e9
  end
  if p_fall > 0
    let pair_fall_ns = p_fall * 1e9
  end
  if p_rise > 0
    let pair_rise_ns = p_rise * 1e9
  end
  let delay_spread_ns = delay_rise_ns - delay_fall_ns

  * first edge after the operating point, at cycle 1's midpoints
  let t_from = t_first - 100p
  let t_idle = t_first - 1p
  let f_fall = -1
  let out_idle = -1e30
  meas tran out_idle find v(out) at=t_idle
  meas tran f_fall trig v(in) val=in_mid_fall fall=1 td=t_from targ v(out) val=out_mid_fall fall=1 td=t_from
  let first_fall_ns = 1000
  if f_fall > 0 & f_fall < period
    let first_fall_ns = f_fall * 1e9
  end
  let gp_idle_drop_v = $&m_v66 - out_idle

  * mean v66 current of ls_6v6 over cycles 1 to 3
  let t_end = t_timed + 3 * period
  meas tran i_v66 avg i(vv66) from=t_timed to=t_end
  meas tran i_v33 avg i(vv33) from=t_timed to=t_end
  let i66_ua = -i_v66 * 1e6
  let i_v33_ua = -i_v33 * 1e6

  * width sweep: out's low time at out's fall midpoint minus the D18 width
  let widths = vector(15) * 0.1 + 0.6
  let offsets = vector(15)
  let k = 0
  repeat 15
    let t_pulse = $&m_start + ($&m_sweep + k) * period
    let t_from = t_pulse - 50p
    let t_to = t_pulse + period - 100p
    let pw_fall = -1
    let pw_rise = -1
    meas tran pw_fall when v(out)=out_mid_fall fall=1 from=t_from to=t_to
    meas tran pw_rise when v(out)=out_mid_fall rise=1 from=t_from to=t_to
    let offsets[k] = 1000
    if pw_fall > 0 & pw_rise > pw_fall
      let offsets[k] = (pw_rise - pw_fall) * 1e9 - widths[k]
    end
    let width = widths[k]
    let offset = offsets[k]
    echo "pulse $&width ns: low time minus width $&offset ns"
    let k = k + 1
  end
  let pulse_offset_ns = offsets[9]
  let pulse_error_ns = vecmax(abs(offsets - pulse_offset_ns))

  let out_high_v = out_before
  let out_low_v = out_low
  let gp_low_above_v33_v = out_low - $&m_v33
  let gp_high_drop_v = $&m_v66 - out_before
  print delay_fall_ns
  print delay_rise_ns
  print delay_spread_ns
  print pair_fall_ns
  print pair_rise_ns
  print first_fall_ns
  print gp_idle_drop_v
  print out_high_v
  print out_low_v
  print gp_low_above_v33_v
  print gp_high_drop_v
  print i66_ua
  print i_v33_ua
  print pulse_offset_ns
  print pulse_error_ns
end
.endc
