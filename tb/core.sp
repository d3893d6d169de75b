* core: dead-time core delay against DAC code
* ----------------------------------------------------------------------------
* core.sp    dead-time core delay over all 32 codes
* ----------------------------------------------------------------------------

.include ../build/netlist/dtcore.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddh=3.3
* The sweep's high time holds the slowest code: code 0 takes up to 28 ns at
* the pairings that need the most units (1.32 V, worst passives, 8 uA).
.param period=40n high=30n first=20n edge=100p
.param hold=1 trims=4 tcode={hold*period}
.param tsweep={first + 32*tcode} tstop={tsweep + trims*20n}
.csparam vdd_level={vdd}
.csparam period={period}
.csparam high={high}
.csparam first={first}
.csparam hold={hold}
.csparam tstop={tstop}
.csparam tsweep={tsweep}
.csparam trims={trims}

.option method=gear

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* Vdd feeds the core alone, so its current is the core current
Vdd    vdd   0  {vdd}
Vlogic vlog  0  {vdd}

.param iref=10u
.include iref_sink.inc

* ----------------------------------------------------------------------------
* Start and code, each through sg13g2_buf_2
* ----------------------------------------------------------------------------

* The sweep clock is slower than the trim clock, so that the long delays of
* low codes still trip. Start rises with the clock and falls shortly after
* trip, as in PWM mode, so the ramp peaks just above vref. A cycle without
* trip ends at the falling clock edge.
Vsweep sweep 0  PULSE(0 {vdd} {first} {edge} {edge} {high-edge} {period} {32*hold})

* The trim phase that follows runs the 50 MHz clock at code 31. Start then
* follows the clock alone, the ramp runs on to the falling edge, and the
* reset lasts 10 ns.
Vtrim  trim  0  PULSE(0 {vdd} {tsweep} {edge} {edge} {10n-edge} 20n {trims})
Vphase phase 0  PWL(0 0 {tsweep-5n} 0 {tsweep-5n+edge} {vdd})

Abridge [sweep trim phase trip] [sweep_d trim_d phase_d trip_d] to_digital
Aclock [sweep_d trim_d] clock_d either
Aclockn clock_d clockn_d invert
Aflop  clock_d trip_d NULL clockn_d tripped tripped_n flop
Aopen  [tripped_n phase_d] open_d either
Agate  [clock_d open_d] start_d gate
Adrive [start_d] [sdrv] to_analog

.model to_digital adc_bridge(in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p)
.model invert d_inverter(rise_delay=50p fall_delay=50p)
.model flop d_dff(clk_delay=50p reset_delay=50p ic=0)
.model either d_or(rise_delay=10p fall_delay=10p)
.model gate d_and(rise_delay=50p fall_delay=50p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})

* The code counts down from 31 to 0, one step per hold cycles, and returns
* to 31 for the trim phase. Each step comes 8 ns before a rising start edge,
* while the ramp is in reset, as the trim search applies it.
.param early=8n
Vcode0 cdrv0 0  PULSE({vdd} 0 {first+tcode-early}    {edge} {edge} {tcode-edge}    {2*tcode}  16)
Vcode1 cdrv1 0  PULSE({vdd} 0 {first+2*tcode-early}  {edge} {edge} {2*tcode-edge}  {4*tcode}  8)
Vcode2 cdrv2 0  PULSE({vdd} 0 {first+4*tcode-early}  {edge} {edge} {4*tcode-edge}  {8*tcode}  4)
Vcode3 cdrv3 0  PULSE({vdd} 0 {first+8*tcode-early}  {edge} {edge} {8*tcode-edge}  {16*tcode} 2)
Vcode4 cdrv4 0  PULSE({vdd} 0 {first+16*tcode-early} {edge} {edge} {16*tcode-edge} {32*tcode} 1)

Rstart sdrv  sin   500
Rcode0 cdrv0 cin0  500
Rcode1 cdrv1 cin1  500
Rcode2 cdrv2 cin2  500
Rcode3 cdrv3 cin3  500
Rcode4 cdrv4 cin4  500

Xbs    start  sin   vlog 0 sg13g2_buf_2
Xbc0   code0  cin0  vlog 0 sg13g2_buf_2
Xbc1   code1  cin1  vlog 0 sg13g2_buf_2
Xbc2   code2  cin2  vlog 0 sg13g2_buf_2
Xbc3   code3  cin3  vlog 0 sg13g2_buf_2
Xbc4   code4  cin4  vlog 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Core and its loads
* ----------------------------------------------------------------------------

Xdut   vdd 0 iref 0 vlog start code4 code3 code2 code1 code0 ramp trip dtcore

Cramp  ramp  0  3f
Ctrip  trip  0  3f
Xnext  next  trip  vlog 0 sg13g2_inv_1

.save v(start) v(trip) v(ramp) v(xdut.vref) i(vdd)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
* The step grows to 0.5 ns between edges, and the truncation error keeps
* it fine on the ramp and at trip.
tran 20p $&tstop 0 500p

* crossing flags and times between samples, first crossing after t0
define c_up(x, level) (x[1,length(x)-1] gt level) * (x[0,length(x)-2] le level)
define c_at(x, level) time[0,length(x)-2] + (level - x[0,length(x)-2]) * (time[1,length(x)-1] - time[0,length(x)-2]) / (x[1,length(x)-1] - x[0,length(x)-2] + (x[1,length(x)-1] eq x[0,length(x)-2]))
define c_first(at, mask, t0) vecmin(at * mask * (at gt t0) + (1 - mask * (at gt t0)))
define c_max(a, b) (a + b + abs(a - b)) / 2

let half = vdd_level / 2
let start_at = c_at(v(start), half)
let start_up = c_up(v(start), half)
let trip_at = c_at(v(trip), half)
let trip_up = c_up(v(trip), half)
let above = v(ramp) - v(xdut.vref)
let cross_at = c_at(above, 0)
let cross_up = c_up(above, 0)

* ----------------------------------------------------------------------------
* Sweep: delay of every cycle
* ----------------------------------------------------------------------------

let trial = vector(32)
let steady = vector(32)
let start_time = vector(32)
let found = 1
let n = 0
while n < 32 * hold
  let t0 = first + n * period - 2n
  let t_start = c_first(start_at, start_up, t0)
  let t_trip = c_first(trip_at, trip_up, t_start)
  let delay = t_trip - t_start
  let found = found * (t_start lt t0 + 4n) * (delay lt high)
  let step = floor(n / hold)
  let code = 31 - step
  if n eq step * hold
    let trial[code] = delay
  end
  if n eq step * hold + hold - 1
    let steady[code] = delay
    let start_time[code] = t_start
  end
  let n = n + 1
end

* code steps, monotonicity and the code of a 10 ns delay
let worst_step = 0
let monotonic = 1
let code_10ns = -1
let k = 0
while k < 31
  let now = steady[k]
  let next = steady[k + 1]
  let worst_step = c_max(worst_step, abs(now - next))
  let monotonic = monotonic * (next lt now)
  if (now ge 10n) * (next lt 10n)
    let code_10ns = k + (now - 10n) / (now - next)
  end
  let k = k + 1
end

* outside the range, extrapolate from the end step and flag it
let code_in_range = code_10ns ge 0
let low_end = steady[0]
let high_end = steady[31]
if (code_10ns lt 0) * (low_end lt 10n)
  let code_10ns = (low_end - 10n) / (steady[0] - steady[1])
end
if (code_10ns lt 0) * (high_end ge 10n)
  let code_10ns = 31 + (high_end - 10n) / (steady[30] - steady[31])
end

* trial against steady delay, only with more than one cycle per code
let settle = 0
let k = 0
while k < 31
  let error = abs(trial[k] - steady[k])
  let settle = c_max(settle, error)
  let k = k + 1
end

* comparator delay at code 16
let t16 = start_time[16]
let t_cross = c_first(cross_at, cross_up, t16)
let t_trip16 = c_first(trip_at, trip_up, t16)
let tcomp = t_trip16 - t_cross

* ----------------------------------------------------------------------------
* Trim phase at code 31: recovery, headroom and supply current
* ----------------------------------------------------------------------------

let t_last = c_first(start_at, start_up, tsweep + (trims - 1) * 20n - 2n)
let t_trip_last = c_first(trip_at, trip_up, t_last)
let trim_delay = t_trip_last - t_last
let trim_found = (t_last lt tstop) * (trim_delay lt 10n)
let trim_offset = trim_delay - steady[31]

* a DAC unit out of saturation slows the ramp as it nears its peak
let at_a = t_last + 1n
let at_b = t_last + 4n
let at_c = t_last + 7n
let at_d = t_last + 9.5n
meas tran ramp_a find v(ramp) at=$&at_a
meas tran ramp_b find v(ramp) at=$&at_b
meas tran ramp_c find v(ramp) at=$&at_c
meas tran ramp_d find v(ramp) at=$&at_d
let slope_ratio = ((ramp_d - ramp_c) / 2.5) / ((ramp_b - ramp_a) / 3)
let ramp_peak = vecmax(v(ramp) * (time gt t_last) * (time lt t_last + 10.5n))

* mean core current over the last 20 ns clock cycle, trapezoid rule
let interval = time[1,length(time)-1] - time[0,length(time)-2]
let idd = i(vdd)
let window = (time[0,length(time)-2] ge t_last - 1n) * (time[1,length(time)-1] le t_last + 19n)
let charge = mean((idd[1,length(idd)-1] + idd[0,length(idd)-2]) / 2 * interval * window) * length(interval)
let idd_core = -charge / (mean(interval * window) * length(interval))

let late = time gt first
let vref_mean = mean(v(xdut.vref) * late) / mean(late)

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

let t_code0_ns = 1e9 * steady[0]
let t_code16_ns = 1e9 * steady[16]
let t_code31_ns = 1e9 * steady[31]
let worst_step_ns = 1e9 * worst_step
let settle_ns = 1e9 * settle
let tcomp_ns = 1e9 * tcomp
let trim_delay_ns = 1e9 * trim_delay
let trim_offset_ns = 1e9 * trim_offset
let vref_v = vref_mean
let idd_core_ua = 1e6 * idd_core
let ramp_peak_v = ramp_peak

echo "delays_found = $&found"
if found
  echo "t_code0_ns = $&t_code0_ns"
  echo "t_code16_ns = $&t_code16_ns"
  echo "t_code31_ns = $&t_code31_ns"
  echo "worst_step_ns = $&worst_step_ns"
  echo "monotonic = $&monotonic"
  echo "code_10ns = $&code_10ns"
  echo "code_in_range = $&code_in_range"
  echo "tcomp_ns = $&tcomp_ns"
  if hold gt 1
    echo "settle_ns = $&settle_ns"
  end
else
  echo "t_code0_ns = failed"
  echo "t_code16_ns = failed"
  echo "t_code31_ns = failed"
  echo "worst_step_ns = failed"
  echo "monotonic = 0"
  echo "code_10ns = failed"
  echo "code_in_range = 0"
  echo "tcomp_ns = failed"
end
echo "trim_found = $&trim_found"
if found * trim_found
  echo "trim_delay_ns = $&trim_delay_ns"
  echo "trim_offset_ns = $&trim_offset_ns"
else
  echo "trim_delay_ns = failed"
  echo "trim_offset_ns = failed"
end
echo "ramp_peak_v = $&ramp_peak_v"
echo "slope_ratio = $&slope_ratio"
echo "vref_v = $&vref_v"
echo "idd_core_ua = $&idd_core_ua"

* delay table, one line per code
let k = 0
while k < 32
  let trial_ns = 1e9 * trial[k]
  let steady_ns = 1e9 * steady[k]
  echo "code $&k trial $&trial_ns steady $&steady_ns"
  let k = k + 1
end
.endc

.end
