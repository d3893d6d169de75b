* supply: dead time of the whole Outcal circuit through core supply steps and ripple
* ----------------------------------------------------------------------------
* supply.sp    dead time through core supply steps and ripple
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

* Case 1 trims at 1.32 V and steps the core supply to 1.08 V, case 2 trims
* at 1.08 V and steps it to 1.32 V, so each step spans the whole range and
* the edges after it show the drift of the trimmed dead time as well. Case 3
* ripples the supply at 5 MHz and then at 1 MHz around 1.2 V.
.param vdd=1.2 vddh=3.3 case=1
.param iref=10u

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------

* The core supply starts at one end of its range in the step cases and at
* 1.2 V under ripple, whatever the corner's supply. The corner sets process,
* temperature, passives and the driver supply.
.param core={case == 1 ? 1.32 : (case == 2 ? 1.08 : 1.2)}
.param stepped={case == 1 ? 1.08 : (case == 2 ? 1.32 : core)}
.param ripple={case == 3 ? 30m : 0}

* Every case trims quietly from 0.5 ns and drives a quiet rise at 180 ns and
* fall at 230 ns. A step ramps for 10 ns to 270 ns, and the edges after it
* come 20 ns, 100 ns, 950 ns and 1 us later. The ripple cases reset again at
* 280 ns, trim under 5 MHz from 310 ns and take four edges a quarter period
* apart from its peak at 530 ns. The 5 MHz stops at 680 ns, and a third
* reset at 700 ns starts 1 MHz, with edges on its peak at 950 ns, the zero
* crossing after it and the trough. Up to 20 ns before, the timeline was
* the same 20 ns later, after a release of reset at 20 ns.
.param step_end=270n
.param edge1={case == 3 ? 530n  : step_end + 20n}
.param edge2={case == 3 ? 580n  : step_end + 100n}
.param edge3={case == 3 ? 630n  : step_end + 950n}
.param edge4={case == 3 ? 680n  : step_end + 1000n}
.param edge5={case == 3 ? 950n  : 2}
.param edge6={case == 3 ? 1200n : 3}
.param edge7={case == 3 ? 1450n : 4}
.param reset2={case == 3 ? 280n : 5}
.param reset3={case == 3 ? 700n : 6}
.param tstop={case == 3 ? edge7 + 20n : edge4 + 20n}
.csparam vdd_level={core}
.csparam vddh_level={vddh}
.csparam edges={case == 3 ? 9 : 6}
.csparam quiet_end=240n
.csparam settled={step_end + 900n}
.csparam edge2={edge2}
.csparam edge3={edge3}
.csparam edge5={edge5}
.csparam edge6={edge6}
.csparam edge7={edge7}
.csparam drift={case <= 2}
.csparam tstop={tstop}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

* The second 5 MHz source starts two periods after the first in antiphase,
* so the 5 MHz ripple ends at its zero crossing.
Vstep    vdd_step 0        pwl(0 {core} {step_end - 10n} {core} {step_end} {stepped})
Vfast    vdd_fast vdd_step sin(0 {ripple} 5meg {reset2})
Vstop    vdd_stop vdd_fast sin(0 {-ripple} 5meg {reset2 + 400n})
Vslow    vdd_slow vdd_stop sin(0 {ripple} 1meg {reset3})
Rvdd     vdd_slow vdd      0.1
Vvddh    vddh     0        {vddh}

.include iref_sink.inc

* ----------------------------------------------------------------------------
* Clock, reset and PWM
* ----------------------------------------------------------------------------

* The clock only paces the trim, so it stops after the last one. The long
* waits after a step and across a ripple period then cost little.
.param clocks={case == 3 ? 47 : 10}
Vclk    clk_src 0   pulse(0 {core} 5n 100p 100p 9.9n 20n {clocks})
Rclk    clk_src clk 200

* reset released at 0.5 ns, and asserted for 30 ns before each trim under
* ripple
Vrst    rst_src 0   pwl(0 {core} 0.5n {core} 0.6n 0 {reset2} 0 {reset2 + 0.1n} {core} {reset2 + 30n} {core} {reset2 + 30.1n} 0 {reset3} 0 {reset3 + 0.1n} {core} {reset3 + 30n} {core} {reset3 + 30.1n} 0)
Rrst    rst_src rst 200

Vpwm    pwm_src 0   pwl(0 0 180n 0 180.15n {core} 230n {core} 230.15n 0 {edge1} 0 {edge1 + 0.15n} {core} {edge2} {core} {edge2 + 0.15n} 0 {edge3} 0 {edge3 + 0.15n} {core} {edge4} {core} {edge4 + 0.15n} 0 {edge5} 0 {edge5 + 0.15n} {core} {edge6} {core} {edge6 + 0.15n} 0 {edge7} 0 {edge7 + 0.15n} {core})
Rpwm    pwm_src pwm 200

* ----------------------------------------------------------------------------
* Circuit and loads
* ----------------------------------------------------------------------------

Xdut    vdd vddh 0 iref clk rst pwm hs ls done at_limit outcal

XChs    hs      0   cap_cmim w=57.7u l=57.7u
XCls    ls      0   cap_cmim w=57.7u l=57.7u
Cdone   done    0   10f
Climit  at_limit 0  10f

* 100 Gohm from every node to ground (10 pA at 1 V). At ss_cold the deck
* holds the core supply at 1.2 V, where the leakage-only stack nodes of the
* edge logic left the operating point unsolved with 1 Tohm.
.option method=gear rshunt=1e11

.nodeset v(xdut.trip)=0 v(xdut.start)=0 v(xdut.ramp)=0 v(xdut.xedge.idle)={core} v(xdut.xedge.timed)={core} v(xdut.xedge.ready)={core} v(xdut.xedge.ready_b)=0

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the search block. ngspice's default of 7, as in
* the benches without it, cuts the run by a third to a half
* (doc/failures/whole-coarse-step.md).
set xtrtol=7
save rst pwm hs ls xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0

* Idle windows run without the 100 ps limit (tran_idle.inc): from 50 ns
* after an edge to 10 ns before the next, where an edge is 250 ns or more
* after the one before. Windows that began 25 ns after an edge and ended
* 1 ns before the next, 50 to 80 ns later, moved the dead time of that
* edge by up to 0.009 ns at ss_cold. With these long ones every edge stayed
* within 0.011 ns of the previous CI run, as much as the earlier timeline
* alone moved an edge with no window before it.
let t_stop = tstop
if drift
  let w1 = edge2 + 50n
  let w2 = edge3 - 10n
  compose idle_from values $&w1
  compose idle_to values $&w2
else
  let w1 = edge5 + 50n
  let w2 = edge6 - 10n
  let w3 = edge6 + 50n
  let w4 = edge7 - 10n
  compose idle_from values $&w1 $&w3
  compose idle_to values $&w2 $&w4
end
.include tran_idle.inc

let m_rst   = v(rst)
let m_pwm   = v(pwm)
let m_hs    = v(hs)
let m_ls    = v(ls)
let m_code4 = v(xdut.code4)
let m_code3 = v(xdut.code3)
let m_code2 = v(xdut.code2)
let m_code1 = v(xdut.code1)
let m_code0 = v(xdut.code0)
.include dead_times.inc

* trimmed dead time at the far end of the supply range, from the two edges
* 950 ns and 1 us after the step
if drift
  let d_late = d_time gt settled
  let d_lates = floor(mean(d_late) * edges + 0.5)
  let settled_min_ns = 1e9 * vecmin(d_dead * d_late + (1 - d_late))
  let settled_max_ns = 1e9 * vecmax(d_dead * d_late)
  if d_found * (d_lates eq 2)
    echo "settled_min_ns = $&settled_min_ns"
    echo "settled_max_ns = $&settled_max_ns"
  else
    echo "settled_min_ns = failed"
    echo "settled_max_ns = failed"
  end
end
.endc

.end
