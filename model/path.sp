* path: edge logic delays and the capture time of the decision flip-flop
* ----------------------------------------------------------------------------
* path.sp    dt_edge delays with trip from a source
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/dt_latch.spice
.include ../build/netlist/dt_shift.spice
.include ../design/dt_edge.spice

.param vdd=1.2 vddh=3.3
.param tr=100p tx=-2n
.csparam vdd_level={vdd}
.option method=gear

* reset state of the ready latch as a starting guess
.nodeset v(trip)=0 v(start)=0 v(xedge.idle)={vdd} v(xedge.timed)={vdd}
+ v(xedge.ready)={vdd} v(xedge.ready_b)=0

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vddh   vddh   0  {vddh}

* 50 MHz clock from 200 ohm, cal through a kit buffer as from the bridge
Vclk   clk_s  0  PULSE(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
Rclk   clk_s  clk 200
Vcal   cal_s  0  PWL(0 {vdd} 77n {vdd} {77n+tr} 0)
Xbcal  cal    cal_s vdd 0 sg13g2_buf_2

* PWM rises at 120 ns and falls at 170 ns
Vpwm   pwm_s  0  PWL(0 0 120n 0 {120n+tr} {vdd} 170n {vdd} {170n+tr} 0)
Rpwm   pwm_s  pwm 200

* Trip comes from an inverter, as from the comparator. Its first pulse
* lands tx after the falling clock edge at 35 ns, the capture test, and
* the next two play the ramp 10 ns after each PWM edge.
Vtrip  trip_s 0  PWL(0 {vdd} {35n+tx} {vdd} {35n+tx+tr} 0 40n 0 {40n+tr} {vdd}
+ 130n {vdd} {130n+tr} 0 133n 0 {133n+tr} {vdd}
+ 180n {vdd} {180n+tr} 0 183n 0 {183n+tr} {vdd})
Xtrip  trip   trip_s vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Edge logic and its loads
* ----------------------------------------------------------------------------

Xedge  vdd 0 clk pwm cal trip start dec hs_in ls_in dt_edge

* The core's start pin is 2.7 fF of wire in the extraction and the gates of
* its startb inverter, about 7 fF in all.
Ccore  start  0  7f

Xdec   dec_n  dec   vdd 0 sg13g2_inv_1
Xhs    vdd vddh 0 hs_in hs_set hs_reset dt_shift
Xls    vdd vddh 0 ls_in ls_set ls_reset dt_shift

* estimated wire loads, as in the top level
Cstart start  0  5f
Ctrip  trip   0  3f
Chs    hs_in  0  5f
Cls    ls_in  0  5f

.control
set num_threads=1
save v(clk) v(pwm) v(trip) v(start) v(dec) v(hs_in) v(ls_in)
let half = vdd_level / 2

* ----------------------------------------------------------------------------
* Capture time of dec, by bisection on the trip arrival
* ----------------------------------------------------------------------------

let early = -1.5n
let late = 1.5n
let capture = -1
let k = 0
while k lt 9
  let middle = (early + late) / 2
  alterparam tx = $&middle
  reset
  tran 10p 46n 0 200p
  let t_fall = -1
  let t_trip = -1
  meas tran t_fall when v(clk)=$&half fall=1 from=30n
  meas tran t_trip when v(trip)=$&half rise=1 from=30n
  meas tran dec_end find v(dec) at=44n
  if dec_end gt half
    let early = middle
    let capture = t_trip - t_fall
  else
    let late = middle
  end
  let k = k + 1
end
echo "capture $&capture"

* ----------------------------------------------------------------------------
* Start, gating and q delays
* ----------------------------------------------------------------------------

alterparam tx = -2n
reset
tran 10p 200n 0 200p

meas tran clk_rise    when v(clk)=$&half rise=1 from=20n
meas tran clk_start   when v(start)=$&half rise=1 from=20n
meas tran pwm_rise    when v(pwm)=$&half rise=1 from=100n
meas tran rise_start  when v(start)=$&half rise=1 from=100n
meas tran rise_trip   when v(trip)=$&half rise=1 from=125n
meas tran hs_on       when v(hs_in)=$&half rise=1 from=125n
meas tran ls_off      when v(ls_in)=$&half fall=1 from=100n
meas tran pwm_fall    when v(pwm)=$&half fall=1 from=160n
meas tran fall_start  when v(start)=$&half rise=1 from=160n
meas tran fall_trip   when v(trip)=$&half rise=1 from=175n
meas tran ls_on       when v(ls_in)=$&half rise=1 from=175n
meas tran hs_off      when v(hs_in)=$&half fall=1 from=160n
echo "path clk_to_start $&clk_rise $&clk_start"
echo "path pwm_rise_start $&pwm_rise $&rise_start"
echo "path trip_to_hs_in $&rise_trip $&hs_on"
echo "path pwm_to_ls_off $&pwm_rise $&ls_off"
echo "path pwm_fall_start $&pwm_fall $&fall_start"
echo "path trip_to_ls_in $&fall_trip $&ls_on"
echo "path pwm_to_hs_off $&pwm_fall $&hs_off"
.endc

.end
