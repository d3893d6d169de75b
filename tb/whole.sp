* whole: reset, trim and one 50 ns PWM pulse of the whole Outcal circuit
* ----------------------------------------------------------------------------
* whole.sp    reset, trim and PWM switching, all transistors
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
.param wave=0
.csparam vdd_level={vdd}
.csparam vddh_level={vddh}
.csparam wave={wave}
.csparam t_end={wave ? 260n : 250n}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vvdd    vdd     0   {vdd}
Vvddh   vddh    0   {vddh}

.param iref=10u
.include iref_sink.inc

* ----------------------------------------------------------------------------
* Clock, reset and PWM
* ----------------------------------------------------------------------------

* 50 MHz, 50 % clock from 200 ohm with 100 ps edges
Vclk    clk_src 0   pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk    clk_src clk 200

* reset asserted for the operating point and released at 0.5 ns, 4.5 ns
* before the first rising clock edge. The operating point is the settled
* reset state, so a later release, as at 20 ns before, adds only run time.
Vrst    rst_src 0   pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Rrst    rst_src rst 200

* one 50 ns pulse of the 2 MHz PWM soon after done (near 158 ns): rise at
* 180 ns, fall at 230 ns, each 5 ns ahead of a clock edge. Both ramps have
* reset long before the next edge, so a longer pulse adds only run time.
Vpwm    pwm_src 0   pwl(0 0 180n 0 180.15n {vdd} 230n {vdd} 230.15n 0)
Rpwm    pwm_src pwm 200

* ----------------------------------------------------------------------------
* Circuit and loads
* ----------------------------------------------------------------------------

Xdut    vdd vddh 0 iref clk rst pwm hs ls done at_limit outcal

* 5 pF of MIM on each output
XChs    hs      0   cap_cmim w=57.7u l=57.7u
XCls    ls      0   cap_cmim w=57.7u l=57.7u
Cdone   done    0   10f
Climit  at_limit 0  10f

* 1 Tohm from every node to ground (1 pA at 1 V) lets the operating point
* of some ss_cold mismatch draws converge. Without it 4 of 30 failed.
.option method=gear rshunt=1e12

* Reset state of the edge logic as a starting guess. Without it the
* operating point fails at ss_cold.
.nodeset v(xdut.trip)=0 v(xdut.start)=0 v(xdut.ramp)=0 v(xdut.xedge.idle)={vdd} v(xdut.xedge.timed)={vdd} v(xdut.xedge.ready)={vdd} v(xdut.xedge.ready_b)=0

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the search block. ngspice's default of 7, as in
* the benches without it, moves the dead times by up to 0.04 ns and cuts
* the run by a third (doc/failures/whole-coarse-step.md).
set xtrtol=7
save rst clk done pwm hs ls i(vvdd) xdut.hs_set xdut.hs_reset xdut.ls_set xdut.ls_reset xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0
* The run ends 20 ns after the PWM fall, some 6 ns after the low side has
* risen at ss_cold, and the waveform run for the plots 30 ns after it, for
* the plot's window. Keep the 100 ps maximum step and the default
* tolerances: a 1 ns step moved the trimmed code of mismatch draws at
* ss_cold, and chgtol=1e-13 that of tt.
tran 100p $&t_end

* waveforms for the datasheet plots, only when asked for
if wave
  set wr_singlescale
  set wr_vecnames
  wrdata waves.dat v(pwm) v(hs) v(ls)
end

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
.endc

.end
