* ----------------------------------------------------------------------------
* measure.inc    figures of a trim and one PWM pulse
* ----------------------------------------------------------------------------
*
* Read inside a .control block after tran. The deck provides the vectors
* m_rst m_clk m_done m_pwm m_hs m_ls m_idd, the shifter nodes m_shs_a m_shs_b
* m_sls_a m_sls_b, the code bits m_code4 to m_code0, and vdd_level and
* vddh_level from .csparam. A crossing that is absent reads as 1 s, which no
* run reaches, so every figure that rests on it is printed as failed.

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------

* rising and falling crossings between samples k and k+1 (1 or 0)
define m_up(x, level) (x[1,length(x)-1] gt level) * (x[0,length(x)-2] le level)
define m_down(x, level) (x[1,length(x)-1] lt level) * (x[0,length(x)-2] ge level)

* crossing time, linear between the two samples
define m_at(x, level) time[0,length(x)-2] + (level - x[0,length(x)-2]) * (time[1,length(x)-1] - time[0,length(x)-2]) / (x[1,length(x)-1] - x[0,length(x)-2] + (x[1,length(x)-1] eq x[0,length(x)-2]))

* first crossing after t0, and the number of crossings in (t0, t1]
* mean times length is not an exact count: for about one vector length in
* seven it gives 0.9999999999999999, so the count is rounded.
define m_first(at, mask, t0) vecmin(at * mask * (at gt t0) + (1 - mask * (at gt t0)))
define m_count(at, mask, t0, t1) floor(mean(mask * (at gt t0) * (at le t1)) * length(mask) + 0.5)
define m_max(a, b) (a + b + abs(a - b)) / 2

let m_none = 0.5
let m_half = vdd_level / 2
let m_mid = vddh_level / 2
let m_low = 0.1 * vddh_level
let m_high = 0.9 * vddh_level
let m_end = vecmax(time)

* ----------------------------------------------------------------------------
* Trim
* ----------------------------------------------------------------------------

let m_at_rst = m_at(m_rst, m_half)
let m_at_done = m_at(m_done, m_half)
let m_at_clk = m_at(m_clk, m_half)

let t_release = m_first(m_at_rst, m_down(m_rst, m_half), 0)
let t_done = m_first(m_at_done, m_up(m_done, m_half), t_release)
let cal_cycles = m_count(m_at_clk, m_up(m_clk, m_half), t_release, t_done)

* mean supply current by the trapezoid rule over the trim
let m_step = time[1,length(time)-1] - time[0,length(time)-2]
let m_inside = (time[1,length(time)-1] gt t_release) * (time[0,length(time)-2] lt t_done)
let m_charge = mean((m_idd[1,length(m_idd)-1] + m_idd[0,length(m_idd)-2]) / 2 * m_step * m_inside) * length(m_step)
let idd_cal_ua = 1e6 * m_charge / (t_done - t_release + (t_done le t_release))

let code = 16 * (m_code4[length(m_code4)-1] gt m_half) + 8 * (m_code3[length(m_code3)-1] gt m_half) + 4 * (m_code2[length(m_code2)-1] gt m_half) + 2 * (m_code1[length(m_code1)-1] gt m_half) + (m_code0[length(m_code0)-1] gt m_half)

* ----------------------------------------------------------------------------
* PWM edges after the trim
* ----------------------------------------------------------------------------

let m_at_pwm = m_at(m_pwm, m_half)
let t_pwm_rise = m_first(m_at_pwm, m_up(m_pwm, m_half), t_done)
let t_pwm_fall = m_first(m_at_pwm, m_down(m_pwm, m_half), t_pwm_rise)

let m_hs_mid = m_at(m_hs, m_mid)
let m_ls_mid = m_at(m_ls, m_mid)
let m_hs_up = m_up(m_hs, m_mid)
let m_hs_down = m_down(m_hs, m_mid)
let m_ls_up = m_up(m_ls, m_mid)
let m_ls_down = m_down(m_ls, m_mid)

let t_ls_off = m_first(m_ls_mid, m_ls_down, t_pwm_rise)
let t_hs_on = m_first(m_hs_mid, m_hs_up, t_pwm_rise)
let t_hs_off = m_first(m_hs_mid, m_hs_down, t_pwm_fall)
let t_ls_on = m_first(m_ls_mid, m_ls_up, t_pwm_fall)

let dead_rise_ns = 1e9 * (t_hs_on - t_ls_off)
let dead_fall_ns = 1e9 * (t_ls_on - t_hs_off)
let toff_ns = 1e9 * m_max(t_ls_off - t_pwm_rise, t_hs_off - t_pwm_fall)

* 10 to 90 % edges of the four output transitions
let m_hs_low = m_at(m_hs, m_low)
let m_hs_high = m_at(m_hs, m_high)
let m_ls_low = m_at(m_ls, m_low)
let m_ls_high = m_at(m_ls, m_high)
let m_edge_hs_rise = m_first(m_hs_high, m_up(m_hs, m_high), t_pwm_rise) - m_first(m_hs_low, m_up(m_hs, m_low), t_pwm_rise)
let m_edge_hs_fall = m_first(m_hs_low, m_down(m_hs, m_low), t_pwm_fall) - m_first(m_hs_high, m_down(m_hs, m_high), t_pwm_fall)
let m_edge_ls_fall = m_first(m_ls_low, m_down(m_ls, m_low), t_pwm_rise) - m_first(m_ls_high, m_down(m_ls, m_high), t_pwm_rise)
let m_edge_ls_rise = m_first(m_ls_high, m_up(m_ls, m_high), t_pwm_fall) - m_first(m_ls_low, m_up(m_ls, m_low), t_pwm_fall)
let edge_ns = 1e9 * m_max(m_max(m_edge_hs_rise, m_edge_hs_fall), m_max(m_edge_ls_fall, m_edge_ls_rise))
let m_edges_found = (m_edge_hs_rise gt 0) * (m_edge_hs_fall gt 0) * (m_edge_ls_fall gt 0) * (m_edge_ls_rise gt 0)

* highest level that both outputs hold at once after the trim
let m_both = (m_hs + m_ls - abs(m_hs - m_ls)) / 2
let overlap_v = vecmax(m_both * (time gt t_done))

* ----------------------------------------------------------------------------
* Level shifter flips
* ----------------------------------------------------------------------------

* every shifter node crosses the driver mid-level after each PWM edge
let flips = 1
foreach m_node m_shs_a m_shs_b m_sls_a m_sls_b
  let m_node_at = m_at($m_node, m_mid)
  let m_node_any = m_up($m_node, m_mid) + m_down($m_node, m_mid)
  let flips = flips * (m_count(m_node_at, m_node_any, t_pwm_rise, t_pwm_fall) ge 1) * (m_count(m_node_at, m_node_any, t_pwm_fall, m_end) ge 1)
end

* ----------------------------------------------------------------------------
* Does the job
* ----------------------------------------------------------------------------

let m_found = (t_release lt m_none) * (t_done lt m_none) * (t_pwm_rise lt m_none) * (t_pwm_fall lt m_none)
let m_found = m_found * (t_ls_off lt m_none) * (t_hs_on lt m_none) * (t_hs_off lt m_none) * (t_ls_on lt m_none)

* both outputs off through reset and trim
let m_quiet = (vecmax(m_hs * (time le t_done)) lt m_mid) * (vecmax(m_ls * (time le t_done)) lt m_mid)

* low side on after the trim, then one exchange at each PWM edge
let m_order = (m_count(m_ls_mid, m_ls_up, t_done, t_pwm_rise) eq 1) * (m_count(m_ls_mid, m_ls_down, t_done, t_pwm_rise) eq 0)
let m_order = m_order * (m_count(m_hs_mid, m_hs_up + m_hs_down, t_done, t_pwm_rise) eq 0)
let m_order = m_order * (m_count(m_ls_mid, m_ls_down, t_pwm_rise, t_pwm_fall) eq 1) * (m_count(m_ls_mid, m_ls_up, t_pwm_rise, t_pwm_fall) eq 0)
let m_order = m_order * (m_count(m_hs_mid, m_hs_up, t_pwm_rise, t_pwm_fall) eq 1) * (m_count(m_hs_mid, m_hs_down, t_pwm_rise, t_pwm_fall) eq 0)
let m_order = m_order * (m_count(m_hs_mid, m_hs_down, t_pwm_fall, m_end) eq 1) * (m_count(m_hs_mid, m_hs_up, t_pwm_fall, m_end) eq 0)
let m_order = m_order * (m_count(m_ls_mid, m_ls_up, t_pwm_fall, m_end) eq 1) * (m_count(m_ls_mid, m_ls_down, t_pwm_fall, m_end) eq 0)
let m_order = m_order * (dead_rise_ns gt 0) * (dead_fall_ns gt 0)

let works = m_found * m_quiet * m_order * (overlap_v le 1.5)

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

echo "works = $&works"
if (t_release lt m_none) * (t_done lt m_none)
  echo "cal_cycles = $&cal_cycles"
  echo "idd_cal_ua = $&idd_cal_ua"
  echo "code = $&code"
else
  echo "cal_cycles = failed"
  echo "idd_cal_ua = failed"
  echo "code = failed"
end
if m_found
  echo "dead_rise_ns = $&dead_rise_ns"
  echo "dead_fall_ns = $&dead_fall_ns"
  echo "toff_ns = $&toff_ns"
  echo "overlap_v = $&overlap_v"
  echo "flips = $&flips"
else
  echo "dead_rise_ns = failed"
  echo "dead_fall_ns = failed"
  echo "toff_ns = failed"
  echo "overlap_v = failed"
  echo "flips = 0"
end
if m_found * m_edges_found
  echo "edge_ns = $&edge_ns"
else
  echo "edge_ns = failed"
end
