* powerup: trim released after a reset hold from power-up, against a settled trim
* ----------------------------------------------------------------------------
* powerup.sp    trim after power-up against a settled trim
* ----------------------------------------------------------------------------

.include ../build/netlist/dtcore.spice
.include ../build/netlist/dt_latch.spice
.include ../build/netlist/dt_shift.spice
.include ../build/netlist/dt_hvlatch.spice
.include ../build/netlist/dt_uvlo.spice
.include ../build/netlist/dt_driver.spice
.include ../design/dt_edge.spice
.include ../design/dt_sarclk.spice
.include ../design/outcal.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddh=3.3
.param iref=10u

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------

* The deck runs twice on one circuit. The first run has supplies and
* reference up from the operating point (ramped = 0) and gives the settled
* code. The second ramps them up from zero (ramped = 1). Both release reset
* at hold, with the clock started 15 ns before, so that the trim and the PWM
* pulse after it are timed as in whole. The settled run ends some 10 ns
* after done (near hold + 158 ns), the ramped one 20 ns after the PWM fall.
.param ramped=0
.param hold=8u
.param ramp_start=100n ramp_end=1.1u
.param level={1 - ramped}
.param tstop={hold + (ramped ? 250n : 170n)}
.csparam vdd_level={vdd}
.csparam vddh_level={vddh}
.csparam release={hold}
.csparam tstart={ramp_end + 100n}
.csparam idle_end={hold - 50n}
.csparam tstop={tstop}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vvdd      vdd       0   pwl(0 {level*vdd} {ramp_start} {level*vdd} {ramp_end} {vdd})
Vvddh     vddh      0   pwl(0 {level*vddh} {ramp_start} {level*vddh} {ramp_end} {vddh})

* The ramp source cancels the sink's reference at first and fades out.
.include iref_sink.inc
Iramp     0         sink_gate pwl(0 {-ramped*iref} {ramp_start} {-ramped*iref} {ramp_end} 0)

* Step pacer. ngspice takes one step limit a run: the 100 ps of the trim,
* or a fiftieth of the run under nostepsizelimit, which stalls the ramp
* where the logic wakes up. This source drives a node of its own and sets a
* breakpoint every 2 ns from the start of the ramp to tstart, and ngspice
* restarts from a tenth of the spacing after each one, so the ramp runs at
* steps of 0.2 to 0.8 ns under its truncation error. The settled run gets
* one pulse.
.param paces={ramped ? (ramp_end - ramp_start + 100n)/4n : 1}
Vpace     pace      0   pulse(0 1 {ramp_start} 2n 2n 0 4n {paces})
Rpace     pace      0   1k

* ----------------------------------------------------------------------------
* Clock, reset and PWM
* ----------------------------------------------------------------------------

Vclk      clk_src   0   pulse(0 {vdd} {hold - 15n} 100p 100p 9.9n 20n)
Rclk      clk_src   clk 200

* reset follows the supply up, as a reset from the same supply would
Vrst      rst_src   0   pwl(0 {level*vdd} {ramp_start} {level*vdd} {ramp_end} {vdd} {hold} {vdd} {hold + 100p} 0)
Rrst      rst_src   rst 200

Vpwm      pwm_src   0   pwl(0 0 {hold + 180n} 0 {hold + 180.15n} {vdd} {hold + 230n} {vdd} {hold + 230.15n} 0)
Rpwm      pwm_src   pwm 200

* ----------------------------------------------------------------------------
* Circuit and loads
* ----------------------------------------------------------------------------

Xdut      vdd vddh 0 iref clk rst pwm hs ls done at_limit outcal
XChs      hs        0   cap_cmim w=57.7u l=57.7u
XCls      ls        0   cap_cmim w=57.7u l=57.7u
Cdone     done      0   10f
Climit    at_limit  0   10f

.option method=gear rshunt=1e12

* reset state of the edge logic as a starting guess, as in whole
.nodeset v(xdut.trip)=0 v(xdut.start)=0 v(xdut.ramp)=0 v(xdut.xedge.idle)={level*vdd} v(xdut.xedge.timed)={level*vdd} v(xdut.xedge.ready)={level*vdd} v(xdut.xedge.ready_b)=0

.control
set num_threads=1
set xtrtol=7

* ----------------------------------------------------------------------------
* Settled trim
* ----------------------------------------------------------------------------

* Step limits
* Under nostepsizelimit ngspice limits the step to (tstop - tstart) / 50,
* 140 ns with the 8 us hold, and otherwise to the 100 ps of whole. It sets
* the limit again on every resume, so each run switches to 100 ps 50 ns
* before the release. A stop is only tested at saved points, after tstart,
* and its condition stays true, so every stop and save is deleted before a
* resume.
save rst done xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0
set nostepsizelimit
stop when time > $&idle_end
tran 100p $&tstop $&tstart
unset nostepsizelimit
delete all
resume

* done low before the release and high at the end
let s_half = vdd_level / 2
let s_last = length(time) - 1
let s_found = (vecmax(v(done) * (time lt release)) lt s_half) * (v(done)[s_last] gt s_half)
let s_code = 16 * (v(xdut.code4)[s_last] gt s_half) + 8 * (v(xdut.code3)[s_last] gt s_half) + 4 * (v(xdut.code2)[s_last] gt s_half) + 2 * (v(xdut.code1)[s_last] gt s_half) + (v(xdut.code0)[s_last] gt s_half)
set settled_found = $&s_found
set settled_code = $&s_code

* ----------------------------------------------------------------------------
* Trim from power-up
* ----------------------------------------------------------------------------

* The settled trim runs first on the same circuit rather than on a second
* outcal instance beside it, because ngspice crashes on a second d_cosim
* instance of the same library.
alterparam ramped=1
reset

* The supply ramp runs under the pacer's breakpoints. With a limit of 10 or
* 125 ns alone the run stalled in the ramp where the logic wakes up (0.3 us
* at ff_cold, 0.59 us at ss_cold), and at 100 ps the ramp took more than
* half of the bench's time.
save rst clk done pwm hs ls i(vvdd) xdut.hs_set xdut.hs_reset xdut.ls_set xdut.ls_reset xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0
set nostepsizelimit
stop when time > $&idle_end
tran 100p $&tstop $&tstart
unset nostepsizelimit
delete all
resume

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let m_rst   = v(rst)
let m_clk   = v(clk)
let m_done  = v(done)
let m_pwm   = v(pwm)
let m_hs    = v(hs)
let m_ls    = v(ls)
let m_idd   = -i(vvdd)
let m_shs_a = v(xdut.hs_set)
let m_shs_b = v(xdut.hs_reset)
let m_sls_a = v(xdut.ls_set)
let m_sls_b = v(xdut.ls_reset)
let m_code4 = v(xdut.code4)
let m_code3 = v(xdut.code3)
let m_code2 = v(xdut.code2)
let m_code1 = v(xdut.code1)
let m_code0 = v(xdut.code0)
.include measure.inc

let code_settled = $settled_code
let code_error = abs(code - code_settled)
if $settled_found
  echo "code_settled = $&code_settled"
else
  echo "code_settled = failed"
end
if $settled_found * (t_release lt m_none) * (t_done lt m_none)
  echo "code_error = $&code_error"
else
  echo "code_error = failed"
end
.endc

.end
