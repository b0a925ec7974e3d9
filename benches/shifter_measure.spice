* level shifter measures
* The second input pulse of the run is measured. Each signal's levels are read just before the
* pulse, just before its falling edge and just before the next pulse, and each delay runs from
* the input's own midpoint to the output's own midpoint across that edge. An edge that never
* arrives counts as 1000 ns. Levels less than 1 V apart are one level: then the midpoint means
* nothing, so the figures stop with an error, as they do when a level can't be read.
.csparam m_second={t_start + 1/f_clk}
.csparam m_width={t_width}
.csparam m_period={1/f_clk}

.control
run
let failures = 0
let t_from = $&m_second - 1p

* levels before the pulse, before its falling edge and before the next pulse
let t_before = $&m_second - 1p
let t_high = $&m_second + $&m_width - 1p
let t_low = $&m_second + $&m_period - 1p
let in_before = -1e30
let in_high = -1e30
let in_after = -1e30
let level_before = -1e30
let level_high = -1e30
let level_low = -1e30
meas tran in_before find v(in) at=t_before
meas tran in_high find v(in) at=t_high
meas tran in_after find v(in) at=t_low
meas tran level_before find v(out) at=t_before
meas tran level_high find v(out) at=t_high
meas tran level_low find v(out) at=t_low
if in_before < -1e29 | in_high < -1e29 | in_after < -1e29
  let failures = failures + 1
end
if level_before < -1e29 | level_high < -1e29 | level_low < -1e29
  let failures = failures + 1
end

* one level only: no midpoint
if failures = 0
  if in_high - in_before < 1 | in_high - in_after < 1
    echo "Error: shifter measures: the input has no second level"
    let failures = failures + 1
  end
  if level_high - level_before < 1 | level_high - level_low < 1
    echo "Error: shifter measures: the output has no second level"
    let failures = failures + 1
  end
end

if failures > 0
  echo "Error: shifter measures: $&failures levels could not be used"
else
  * midpoints of each edge's own levels
  let in_mid_rise = (in_before + in_high) / 2
  let in_mid_fall = (in_high + in_after) / 2
  let out_mid_rise = (level_before + level_high) / 2
  let out_mid_fall = (level_high + level_low) / 2

  * delays
  let d_rise = -1
  let d_fall = -1
  meas tran d_rise trig v(in) val=in_mid_rise rise=1 td=t_from targ v(out) val=out_mid_rise rise=1 td=t_from
  meas tran d_fall trig v(in) val=in_mid_fall fall=1 td=t_from targ v(out) val=out_mid_fall fall=1 td=t_from
  let delay_rise_ns = 1000
  let delay_fall_ns = 1000
  if d_rise > 0
    let delay_rise_ns = d_rise * 1e9
  end
  if d_fall > 0
    let delay_fall_ns = d_fall * 1e9
  end

  let out_high_v = level_high
  let out_low_v = level_low
  print delay_rise_ns
  print delay_fall_ns
  print out_high_v
  print out_low_v
end
.endc
