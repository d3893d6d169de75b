* edge: dt_edge calibration phase and PWM pulse sweep
* ----------------------------------------------------------------------------
* edge.sp    dt_edge driving the dead-time core
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/dtcore.spice
.include ../build/netlist/dt_latch.spice
.include ../design/dt_edge.spice

.param vdd=1.2 vddh=3.3
.param tr=150p t0=130n gap=40n wfine=8.8n
* 100 Gohm from every node to ground (10 pA at 1 V). Without a shunt the
* bias sink stalled the solver at ff_cold near 420 ns, and with 1 Tohm the
* clock buffer did at 1.31 us once the shorted dummies left the core.
.option method=gear rshunt=1e11

* The reset state of the ready latch and the idle ramp, as a starting guess.
* Without it the operating point fails at ss_cold.
.nodeset v(trip)=0 v(start)=0 v(ramp)=0 v(xedge.idle)={vdd} v(xedge.timed)={vdd}
+ v(xedge.ready)={vdd} v(xedge.ready_b)=0

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

Vdd       vdd      0        {vdd}
Vss       vss      0        0

.param iref=10u
.include iref_sink.inc

Xedge     vdd vss  clk pwm cal trip start dec hs_in ls_in dt_edge
Xcore     vdd vss  iref 0 cal start code4 code3 code2 code1 code0 ramp trip dtcore

Xdecload  dec_n    dec      vdd vss sg13g2_inv_1
Xhsload   hs_n     hs_in    vdd vss sg13g2_inv_8
Xlsload   ls_n     ls_in    vdd vss sg13g2_inv_8

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 50 MHz clock, 10 ns high at the 50 % points
Vclk      clk_s    0        PULSE(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
Rclk      clk_s    clk      500

* cal falls 2 ns after the fourth falling edge, as the trim search
* releases it from the delayed falling clock
Vcal      cal_s    0        PWL(0 {vdd} 77n {vdd} {77n+tr} 0)
Rcal      cal_s    cal      500

* Trial codes 0, 31, 8 and 24 (slow, fast, slow, fast), then 16 for PWM,
* each applied 2 ns after a falling edge while the ramp is in reset
Vcode4    code4_s  0        PWL(0 0 17n 0 {17n+tr} {vdd} 37n {vdd} {37n+tr} 0 57n 0 {57n+tr} {vdd})
Vcode3    code3_s  0        PWL(0 0 17n 0 {17n+tr} {vdd} 77n {vdd} {77n+tr} 0)
Vcode2    code2_s  0        PWL(0 0 17n 0 {17n+tr} {vdd} 37n {vdd} {37n+tr} 0)
Vcode1    code1_s  0        PWL(0 0 17n 0 {17n+tr} {vdd} 37n {vdd} {37n+tr} 0)
Vcode0    code0_s  0        PWL(0 0 17n 0 {17n+tr} {vdd} 37n {vdd} {37n+tr} 0)
Rcode4    code4_s  code4    500
Rcode3    code3_s  code3    500
Rcode2    code2_s  code2    500
Rcode1    code1_s  code1    500
Rcode0    code0_s  code0    500

* PWM pulse k rises at on(k). Pulses 0 to 16 are 8 to 16 ns in 0.5 ns steps,
* 17 to 37 sweep 1 ns in 50 ps steps across the trip instant, and 38 is
* long enough for the high side to settle on.
* Pulses rise 40 ns apart. At ss_cold with code 16 the low side comes back
* on 11.8 ns after a fall (pulse 38), so about 28 ns after the rise of the
* widest pulse, of 16 ns, and each pulse is checked for it 1 ns before the
* next. At ss_hot a fall that waits for ready comes later: 35 ns left the
* low side off before pulse 16 there, while 40 ns settled every pulse and
* kept the figures of 45 ns within 0.025 ns at every corner.
.func on(k)    {t0 + k*gap}
.func width(k) {k < 17 ? 8n + 0.5n*k : (k < 38 ? wfine + 50p*(k - 17) : 60n)}
.func off(k)   {on(k) + width(k)}

Vpwm      pwm_s    0        PWL(0 0 30n 0 {30n+tr} {vdd} 50n {vdd} {50n+tr} 0
+ {on(0)}  0 {on(0)+tr}  {vdd} {off(0)}  {vdd} {off(0)+tr}  0
+ {on(1)}  0 {on(1)+tr}  {vdd} {off(1)}  {vdd} {off(1)+tr}  0
+ {on(2)}  0 {on(2)+tr}  {vdd} {off(2)}  {vdd} {off(2)+tr}  0
+ {on(3)}  0 {on(3)+tr}  {vdd} {off(3)}  {vdd} {off(3)+tr}  0
+ {on(4)}  0 {on(4)+tr}  {vdd} {off(4)}  {vdd} {off(4)+tr}  0
+ {on(5)}  0 {on(5)+tr}  {vdd} {off(5)}  {vdd} {off(5)+tr}  0
+ {on(6)}  0 {on(6)+tr}  {vdd} {off(6)}  {vdd} {off(6)+tr}  0
+ {on(7)}  0 {on(7)+tr}  {vdd} {off(7)}  {vdd} {off(7)+tr}  0
+ {on(8)}  0 {on(8)+tr}  {vdd} {off(8)}  {vdd} {off(8)+tr}  0
+ {on(9)}  0 {on(9)+tr}  {vdd} {off(9)}  {vdd} {off(9)+tr}  0
+ {on(10)} 0 {on(10)+tr} {vdd} {off(10)} {vdd} {off(10)+tr} 0
+ {on(11)} 0 {on(11)+tr} {vdd} {off(11)} {vdd} {off(11)+tr} 0
+ {on(12)} 0 {on(12)+tr} {vdd} {off(12)} {vdd} {off(12)+tr} 0
+ {on(13)} 0 {on(13)+tr} {vdd} {off(13)} {vdd} {off(13)+tr} 0
+ {on(14)} 0 {on(14)+tr} {vdd} {off(14)} {vdd} {off(14)+tr} 0
+ {on(15)} 0 {on(15)+tr} {vdd} {off(15)} {vdd} {off(15)+tr} 0
+ {on(16)} 0 {on(16)+tr} {vdd} {off(16)} {vdd} {off(16)+tr} 0
+ {on(17)} 0 {on(17)+tr} {vdd} {off(17)} {vdd} {off(17)+tr} 0
+ {on(18)} 0 {on(18)+tr} {vdd} {off(18)} {vdd} {off(18)+tr} 0
+ {on(19)} 0 {on(19)+tr} {vdd} {off(19)} {vdd} {off(19)+tr} 0
+ {on(20)} 0 {on(20)+tr} {vdd} {off(20)} {vdd} {off(20)+tr} 0
+ {on(21)} 0 {on(21)+tr} {vdd} {off(21)} {vdd} {off(21)+tr} 0
+ {on(22)} 0 {on(22)+tr} {vdd} {off(22)} {vdd} {off(22)+tr} 0
+ {on(23)} 0 {on(23)+tr} {vdd} {off(23)} {vdd} {off(23)+tr} 0
+ {on(24)} 0 {on(24)+tr} {vdd} {off(24)} {vdd} {off(24)+tr} 0
+ {on(25)} 0 {on(25)+tr} {vdd} {off(25)} {vdd} {off(25)+tr} 0
+ {on(26)} 0 {on(26)+tr} {vdd} {off(26)} {vdd} {off(26)+tr} 0
+ {on(27)} 0 {on(27)+tr} {vdd} {off(27)} {vdd} {off(27)+tr} 0
+ {on(28)} 0 {on(28)+tr} {vdd} {off(28)} {vdd} {off(28)+tr} 0
+ {on(29)} 0 {on(29)+tr} {vdd} {off(29)} {vdd} {off(29)+tr} 0
+ {on(30)} 0 {on(30)+tr} {vdd} {off(30)} {vdd} {off(30)+tr} 0
+ {on(31)} 0 {on(31)+tr} {vdd} {off(31)} {vdd} {off(31)+tr} 0
+ {on(32)} 0 {on(32)+tr} {vdd} {off(32)} {vdd} {off(32)+tr} 0
+ {on(33)} 0 {on(33)+tr} {vdd} {off(33)} {vdd} {off(33)+tr} 0
+ {on(34)} 0 {on(34)+tr} {vdd} {off(34)} {vdd} {off(34)+tr} 0
+ {on(35)} 0 {on(35)+tr} {vdd} {off(35)} {vdd} {off(35)+tr} 0
+ {on(36)} 0 {on(36)+tr} {vdd} {off(36)} {vdd} {off(36)+tr} 0
+ {on(37)} 0 {on(37)+tr} {vdd} {off(37)} {vdd} {off(37)+tr} 0
+ {on(38)} 0 {on(38)+tr} {vdd} {off(38)} {vdd} {off(38)+tr} 0)
Rpwm      pwm_s    pwm      500

* ----------------------------------------------------------------------------
* Measurement helpers
* ----------------------------------------------------------------------------

* Time since each request last fell, 1 V per ns, read when the other
* request rises. The slight droop is 0.1 % at 10 ns.
Chs_low   hs_low   0        1p
Bhs_low   0 hs_low I = v(hs_in) < {vdd/2} ? 1m*(1 - v(hs_low)/1e4) : -10m*v(hs_low)
Cls_low   ls_low   0        1p
Bls_low   0 ls_low I = v(ls_in) < {vdd/2} ? 1m*(1 - v(ls_low)/1e4) : -10m*v(ls_low)
.ic v(hs_low)=0 v(ls_low)=0

.csparam vdd_level={vdd}
.csparam t0={t0}
.csparam gap={gap}
.csparam wfine={wfine}
.csparam t_stop={off(38)+45n}

.control
set num_threads=1
save clk pwm cal start dec trip ramp hs_in ls_in hs_low ls_low xedge.q xedge.pwm_i xedge.ready xedge.dec_m
tran 100p $&t_stop

let vh = vdd_level/2
let vlow = 0.2*vdd_level
let vhigh = 0.8*vdd_level

* A failed meas keeps the value set just before it, so every reading starts
* from the sentinel missing and is checked against it.
let missing = -1e9
let lost = 0

* ---- calibration phase ----
* start follows clk, dec holds the falling-edge decision from 1 ns after
* that edge, where the trim search samples it, across the next rising edge,
* q follows pwm and both requests stay low. Codes 31 and 24 trip inside the
* high time, 0 and 8 do not.
let start_ok = 1
let dec_ok = 1
let n = 0
while n lt 4
  let t_high = 10n + 20n*n
  let t_low = 20n + 20n*n
  let t_before = 16n + 20n*n
  let t_after = 25.5n + 20n*n
  let v_high = missing
  let v_low = missing
  let d_before = missing
  let d_after = missing
  meas tran v_high find v(start) at=$&t_high
  meas tran v_low find v(start) at=$&t_low
  meas tran d_before find v(dec) at=$&t_before
  meas tran d_after find v(dec) at=$&t_after
  if (v_high eq missing) | (v_low eq missing) | (d_before eq missing) | (d_after eq missing)
    let lost = lost + 1
  end
  if (v_high lt vhigh) | (v_low gt vlow)
    let start_ok = 0
  end
  let want = ((n eq 1) + (n eq 3))*vdd_level
  if (abs(d_before - want) gt vlow) | (abs(d_after - want) gt vlow)
    let dec_ok = 0
  end
  let n = n + 1
end

let q_high = missing
let q_low = missing
let hs_cal = missing
let ls_cal = missing
meas tran q_high find v(xedge.q) at=45n
meas tran q_low find v(xedge.q) at=65n
meas tran hs_cal max v(hs_in) from=1n to=76n
meas tran ls_cal max v(ls_in) from=1n to=76n
if (q_high eq missing) | (q_low eq missing) | (hs_cal eq missing) | (ls_cal eq missing)
  let lost = lost + 1
end
let cal_q_ok = (q_high gt vhigh) * (q_low lt vlow) * (q_low ne missing)
let cal_quiet = (hs_cal lt vlow) * (ls_cal lt vlow) * (hs_cal ne missing) * (ls_cal ne missing)

* ---- overlap ----
let both = (v(hs_in) gt vh) * (v(ls_in) gt vh)
let overlap = vecmax(both)

* ---- settling after every pulse ----
* Low side on before each next pulse, high side on near the end of the long
* pulse 38, low side on again after it
let settled = 1
let first_unsettled = -1
let k = 0
while k lt 40
  let t_check = t0 + (k + 1)*gap - 1n
  let hs_want = 0
  if k eq 38
    let t_check = t0 + 38*gap + 59n
    let hs_want = 1
  end
  if k eq 39
    let t_check = t0 + 38*gap + 104n
  end
  let hs_end = missing
  let ls_end = missing
  meas tran hs_end find v(hs_in) at=$&t_check
  meas tran ls_end find v(ls_in) at=$&t_check
  if (hs_end eq missing) | (ls_end eq missing)
    let lost = lost + 1
  end
  if (abs(hs_end - hs_want*vdd_level) gt vlow) | (abs(ls_end - (1 - hs_want)*vdd_level) gt vlow)
    let settled = 0
    if first_unsettled lt 0
      let first_unsettled = k
    end
  end
  let k = k + 1
end

* ---- smallest gap from one request falling to the other rising ----
* Every rising crossing of a request reads the timer of the other request,
* interpolated between the two samples around the crossing.
let points = length(time)
let hs_0 = v(hs_in)[0,points-2]
let hs_1 = v(hs_in)[1,points-2+1]
let ls_0 = v(ls_in)[0,points-2]
let ls_1 = v(ls_in)[1,points-2+1]
let hs_up = (hs_1 gt vh)*(hs_0 le vh)
let ls_up = (ls_1 gt vh)*(ls_0 le vh)
let hs_frac = (vh - hs_0)/(hs_1 - hs_0 + (1 - hs_up))
let ls_frac = (vh - ls_0)/(ls_1 - ls_0 + (1 - ls_up))
let ls_timer = v(ls_low)[0,points-2] + ls_frac*(v(ls_low)[1,points-2+1] - v(ls_low)[0,points-2])
let hs_timer = v(hs_low)[0,points-2] + hs_frac*(v(hs_low)[1,points-2+1] - v(hs_low)[0,points-2])
let gap_hs_on = vecmin(ls_timer*hs_up + 1e6*(1 - hs_up))
let gap_ls_on = vecmin(hs_timer*ls_up + 1e6*(1 - ls_up))
let min_gap = min(gap_hs_on, gap_ls_on)
let turn_ons = floor(mean(hs_up + ls_up)*length(hs_up) + 0.5)

* ---- start path, gating and ready delays ----
* Clock edge at 45 ns, pwm edges of the long pulse 38. The ready delay runs
* from the fall of start after trip to the rise of ready, its margin from
* the ramp reaching 1 % of vref.
let t_on38 = t0 + 38*gap
let t_clk = missing
let t_clk_start = missing
let t_rise = missing
let t_rise_start = missing
let t_q_rise = missing
let t_hs_on = missing
let t_pwmi_rise = missing
let t_ls_off = missing
let t_fall = missing
let t_fall_start = missing
let t_q_fall = missing
let t_ls_on = missing
let t_pwmi_fall = missing
let t_hs_off = missing
let t_stop_ramp = missing
let t_ready = missing
let t_ramp_reset = missing
let t_from = 44n
meas tran t_clk when v(clk)=$&vh rise=1 td=$&t_from
meas tran t_clk_start when v(start)=$&vh rise=1 td=$&t_from
let t_from = t_on38 - 1n
meas tran t_rise when v(pwm)=$&vh rise=1 td=$&t_from
meas tran t_rise_start when v(start)=$&vh rise=1 td=$&t_from
meas tran t_q_rise when v(xedge.q)=$&vh rise=1 td=$&t_from
meas tran t_hs_on when v(hs_in)=$&vh rise=1 td=$&t_from
meas tran t_pwmi_rise when v(xedge.pwm_i)=$&vh rise=1 td=$&t_from
meas tran t_ls_off when v(ls_in)=$&vh fall=1 td=$&t_from
meas tran t_stop_ramp when v(start)=$&vh fall=1 td=$&t_from
meas tran t_ready when v(xedge.ready)=$&vh rise=1 td=$&t_from
* The DAC current keeps flowing through the reset switch, so the ramp
* settles a few millivolts above ground. Reset counts from the ramp
* reaching 1 % of vref above that floor, read late in the long pulse.
let floor_at = t_on38 + 55n
let ramp_rest = missing
meas tran ramp_rest find v(ramp) at=$&floor_at
let ramp_floor = ramp_rest + 0.01*vdd_level/4
meas tran t_ramp_reset when v(ramp)=$&ramp_floor fall=1 td=$&t_from
let t_from = t_on38 + 50n
meas tran t_fall when v(pwm)=$&vh fall=1 td=$&t_from
meas tran t_fall_start when v(start)=$&vh rise=1 td=$&t_from
meas tran t_q_fall when v(xedge.q)=$&vh fall=1 td=$&t_from
meas tran t_ls_on when v(ls_in)=$&vh rise=1 td=$&t_from
meas tran t_pwmi_fall when v(xedge.pwm_i)=$&vh fall=1 td=$&t_from
meas tran t_hs_off when v(hs_in)=$&vh fall=1 td=$&t_from
* Decision setup and q delay
* Trip of the code 31 trial (clock high from 25 to 35 ns) through the open
* master of the decision flip-flop, against trip to q at pulse 38. The trim
* copies the first and PWM mode runs on the second.
let t_trip_trial = missing
let t_master = missing
let t_trip_pwm = missing
meas tran t_trip_trial when v(trip)=$&vh rise=1 td=25n
meas tran t_master when v(xedge.dec_m)=$&vh rise=1 td=25n
let t_from = t_on38 - 1n
meas tran t_trip_pwm when v(trip)=$&vh rise=1 td=$&t_from
let times = vector(20)
let times[17] = t_trip_trial
let times[18] = t_master
let times[19] = t_trip_pwm
let times[0] = t_clk
let times[1] = t_clk_start
let times[2] = t_rise
let times[3] = t_rise_start
let times[4] = t_q_rise
let times[5] = t_hs_on
let times[6] = t_pwmi_rise
let times[7] = t_ls_off
let times[8] = t_fall
let times[9] = t_fall_start
let times[10] = t_q_fall
let times[11] = t_ls_on
let times[12] = t_pwmi_fall
let times[13] = t_hs_off
let times[14] = t_stop_ramp
let times[15] = t_ready
let times[16] = t_ramp_reset
if vecmin(times) eq missing
  let lost = lost + 1
end
let start_clk = (t_clk_start - t_clk)/1n
let start_rise = (t_rise_start - t_rise)/1n
let start_fall = (t_fall_start - t_fall)/1n
let start_skew = max(abs(start_rise - start_clk), abs(start_fall - start_clk))
let gate_rise = ((t_hs_on - t_q_rise) - (t_ls_off - t_pwmi_rise))/1n
let gate_fall = ((t_ls_on - t_q_fall) - (t_hs_off - t_pwmi_fall))/1n
let ready_wait = (t_ready - t_stop_ramp)/1n
let ready_margin = (t_ready - t_ramp_reset)/1n
let setup_time = (t_master - t_trip_trial)/1n
let q_delay = (t_q_rise - t_trip_pwm)/1n
let setup_skew = q_delay - setup_time
let trip_margin = (35n - t_trip_trial)/1n

* Any lost reading voids the pass figures
let measured = (lost eq 0)
let start_ok = start_ok*measured
let dec_ok = dec_ok*measured
let settled = settled*measured
if measured eq 0
  let overlap = 1
  let min_gap = 0
  let start_skew = 99
  let setup_skew = 99
  let ready_margin = -99
end

echo "edge_measured = $&measured"
echo "edge_cal_start_ok = $&start_ok"
echo "edge_dec_ok = $&dec_ok"
echo "edge_cal_q_ok = $&cal_q_ok"
echo "edge_cal_quiet = $&cal_quiet"
echo "edge_overlap = $&overlap"
echo "edge_settled = $&settled"
echo "edge_first_unsettled = $&first_unsettled"
echo "edge_turn_ons = $&turn_ons"
echo "edge_min_gap_ns = $&min_gap"
echo "edge_start_clk_ns = $&start_clk"
echo "edge_start_rise_ns = $&start_rise"
echo "edge_start_fall_ns = $&start_fall"
echo "edge_start_skew_ns = $&start_skew"
echo "edge_gate_skew_rise_ns = $&gate_rise"
echo "edge_gate_skew_fall_ns = $&gate_fall"
echo "edge_ready_ns = $&ready_wait"
echo "edge_ready_margin_ns = $&ready_margin"
echo "edge_setup_ns = $&setup_time"
echo "edge_q_delay_ns = $&q_delay"
echo "edge_setup_skew_ns = $&setup_skew"
echo "edge_trip_margin_ns = $&trip_margin"
.endc

.end
