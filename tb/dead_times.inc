* ----------------------------------------------------------------------------
* dead_times.inc    dead time at every PWM edge
* ----------------------------------------------------------------------------
*
* Read inside a .control block after tran. The deck provides the vectors
* m_rst m_pwm m_hs m_ls and m_code4 to m_code0, and from .csparam vdd_level and
* vddh_level, the count of PWM edges it drives (edges) and the time before
* which an edge is quiet (quiet_end). A crossing that is absent reads as 1 s,
* so every figure that rests on it is printed as failed.

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------

define d_up(x, level) (x[1,length(x)-1] gt level) * (x[0,length(x)-2] le level)
define d_down(x, level) (x[1,length(x)-1] lt level) * (x[0,length(x)-2] ge level)
define d_at(x, level) time[0,length(x)-2] + (level - x[0,length(x)-2]) * (time[1,length(x)-1] - time[0,length(x)-2]) / (x[1,length(x)-1] - x[0,length(x)-2] + (x[1,length(x)-1] eq x[0,length(x)-2]))
define d_first(at, mask, t0) vecmin(at * mask * (at gt t0) + (1 - mask * (at gt t0)))
define d_count(at, mask, t0, t1) floor(mean(mask * (at gt t0) * (at le t1)) * length(mask) + 0.5)

let d_none = 0.5
let d_half = vdd_level / 2
let d_mid = vddh_level / 2
let d_end = vecmax(time)

let d_pwm_at = d_at(m_pwm, d_half)
let d_pwm_up = d_up(m_pwm, d_half)
let d_pwm_any = d_pwm_up + d_down(m_pwm, d_half)
let d_rst_at = d_at(m_rst, d_half)
let d_rst_up = d_up(m_rst, d_half)
let d_hs_at = d_at(m_hs, d_mid)
let d_ls_at = d_at(m_ls, d_mid)
let d_hs_up = d_up(m_hs, d_mid)
let d_hs_down = d_down(m_hs, d_mid)
let d_ls_up = d_up(m_ls, d_mid)
let d_ls_down = d_down(m_ls, d_mid)

* ----------------------------------------------------------------------------
* One exchange per edge
* ----------------------------------------------------------------------------

* A missing vector fails its let and would leave an old value, so the
* figures start failed and only a complete set of inputs can pass them.
let d_inputs = 0
let d_inputs = (length(m_rst) gt 1) * (length(m_pwm) gt 1) * (length(m_hs) gt 1) * (length(m_ls) gt 1)
let d_found = 0
let d_found = d_inputs * (d_count(d_pwm_at, d_pwm_any, 0, d_end) eq edges)

* An edge counts when the side that was on turns off exactly once, the other
* side turns on exactly once, and neither moves otherwise before the next
* edge or reset.
let d_dead = vector(edges)
let d_rise = vector(edges)
let d_time = vector(edges)
let d_edge = 0
let k = 0
while k < edges
  let d_edge = d_first(d_pwm_at, d_pwm_any, d_edge)
  let d_next = d_first(d_pwm_at, d_pwm_any, d_edge)
  let d_reset = d_first(d_rst_at, d_rst_up, d_edge)
  let d_next = d_next - (d_next - d_reset) * (d_next gt d_reset)
  let d_next = d_next - (d_next - d_end) * (d_next gt d_end)
  let d_rising = d_first(d_pwm_at, d_pwm_up, d_edge - 1p) eq d_edge
  if d_rising
    let d_off = d_first(d_ls_at, d_ls_down, d_edge)
    let d_on = d_first(d_hs_at, d_hs_up, d_edge)
    let d_once = (d_count(d_ls_at, d_ls_down, d_edge, d_next) eq 1) * (d_count(d_hs_at, d_hs_up, d_edge, d_next) eq 1)
    let d_once = d_once * (d_count(d_ls_at, d_ls_up, d_edge, d_next) eq 0) * (d_count(d_hs_at, d_hs_down, d_edge, d_next) eq 0)
  else
    let d_off = d_first(d_hs_at, d_hs_down, d_edge)
    let d_on = d_first(d_ls_at, d_ls_up, d_edge)
    let d_once = (d_count(d_hs_at, d_hs_down, d_edge, d_next) eq 1) * (d_count(d_ls_at, d_ls_up, d_edge, d_next) eq 1)
    let d_once = d_once * (d_count(d_hs_at, d_hs_up, d_edge, d_next) eq 0) * (d_count(d_ls_at, d_ls_down, d_edge, d_next) eq 0)
  end
  let d_found = d_found * (d_edge lt d_none) * d_once * (d_off le d_next) * (d_on le d_next)
  let d_dead[k] = d_on - d_off
  let d_rise[k] = d_rising
  let d_time[k] = d_edge
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let dead_min_ns = 1e9 * vecmin(d_dead)
let dead_max_ns = 1e9 * vecmax(d_dead)

* quiet dead time of each edge direction, and the largest shift after it
let d_quiet = d_time lt quiet_end
let d_quiet_rises = floor(mean(d_quiet * d_rise) * edges + 0.5)
let d_quiet_falls = floor(mean(d_quiet * (1 - d_rise)) * edges + 0.5)
let d_quiet_rise = mean(d_dead * d_quiet * d_rise) * edges / (d_quiet_rises + (d_quiet_rises eq 0))
let d_quiet_fall = mean(d_dead * d_quiet * (1 - d_rise)) * edges / (d_quiet_falls + (d_quiet_falls eq 0))
let d_reference = d_rise * d_quiet_rise + (1 - d_rise) * d_quiet_fall
let dead_shift_ns = 1e9 * vecmax(abs(d_dead - d_reference) * (1 - d_quiet))
let d_shift_found = d_found * (d_quiet_rises ge 0.5) * (d_quiet_falls ge 0.5) * (vecmin(d_quiet) eq 0)

* trimmed code at the last quiet edge and at the end, from the mean of each
* bit over the 2 ns before
define d_level(x, t) mean(x * (time gt t - 2n) * (time le t)) / mean((time gt t - 2n) * (time le t))
define d_code(t) 16 * (d_level(m_code4, t) gt d_half) + 8 * (d_level(m_code3, t) gt d_half) + 4 * (d_level(m_code2, t) gt d_half) + 2 * (d_level(m_code1, t) gt d_half) + (d_level(m_code0, t) gt d_half)
let code_quiet = d_code(vecmax(d_time * d_quiet))
let code_end = d_code(d_end)

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

if d_found
  echo "dead_min_ns = $&dead_min_ns"
  echo "dead_max_ns = $&dead_max_ns"
else
  echo "dead_min_ns = failed"
  echo "dead_max_ns = failed"
end
if d_shift_found
  echo "dead_shift_ns = $&dead_shift_ns"
  echo "code_quiet = $&code_quiet"
else
  echo "dead_shift_ns = failed"
  echo "code_quiet = failed"
end
echo "code_end = $&code_end"

* dead time of each edge, for the record
let k = 0
while k < edges
  let d_row_time = 1e9 * d_time[k]
  let d_row_dead = 1e9 * d_dead[k]
  let d_row_rise = d_rise[k]
  echo "edge $&d_row_time rise $&d_row_rise dead $&d_row_dead"
  let k = k + 1
end
