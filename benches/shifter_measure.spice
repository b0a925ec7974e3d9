* level shifter measures
* The second input pulse of the run is measured. Delays run from the input's midpoint to the
* output's midpoint; an edge that never arrives counts as 1000 ns. The output levels are read
* just before each input edge. A level that can't be read stops the figures with an error.
.csparam m_second={t_start + 1/f_clk}
.csparam m_width={t_width}
.csparam m_period={1/f_clk}
.csparam m_in_mid={in_mid}
.csparam m_out_mid={out_mid}

.control
run
let failures = 0
let t_from = $&m_second - 1p
let in_mid = $&m_in_mid
let out_mid = $&m_out_mid

* delays
let d_rise = -1
let d_fall = -1
meas tran d_rise trig v(in) val=in_mid rise=1 td=t_from targ v(out) val=out_mid rise=1 td=t_from
meas tran d_fall trig v(in) val=in_mid fall=1 td=t_from targ v(out) val=out_mid fall=1 td=t_from
let delay_rise_ns = 1000
let delay_fall_ns = 1000
if d_rise > 0
  let delay_rise_ns = d_rise * 1e9
end
if d_fall > 0
  let delay_fall_ns = d_fall * 1e9
end

* levels just before each edge of the second pulse
let t_high = $&m_second + $&m_width - 1p
let t_low = $&m_second + $&m_period - 1p
let level_high = -1e30
let level_low = -1e30
meas tran level_high find v(out) at=t_high
meas tran level_low find v(out) at=t_low
if level_high < -1e29
  let failures = failures + 1
end
if level_low < -1e29
  let failures = failures + 1
end

if failures > 0
  echo "Error: shifter measures: $&failures output levels could not be read"
else
  let out_high_v = level_high
  let out_low_v = level_low
  print delay_rise_ns
  print delay_fall_ns
  print out_high_v
  print out_low_v
end
.endc
