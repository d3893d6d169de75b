* trim: reset and trim search of the whole Outcal circuit, no PWM
* ----------------------------------------------------------------------------
* trim.sp    trimmed code against the bias reference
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

.param vdd=1.2 vddh=3.3 iref=10u
.csparam vdd_level={vdd}

* ----------------------------------------------------------------------------
* Supplies, reference, clock and reset
* ----------------------------------------------------------------------------

Vvdd    vdd     0   {vdd}
Vvddh   vddh    0   {vddh}

.include iref_sink.inc

Vclk    clk_src 0   pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk    clk_src clk 200
* reset released at 0.5 ns, from the settled reset state of the operating
* point, as in whole
Vrst    rst_src 0   pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Rrst    rst_src rst 200
Rpwm    pwm     0   200

* ----------------------------------------------------------------------------
* Circuit and loads
* ----------------------------------------------------------------------------

Xdut    vdd vddh 0 iref clk rst pwm hs ls done at_limit outcal
XChs    hs      0   cap_cmim w=57.7u l=57.7u
XCls    ls      0   cap_cmim w=57.7u l=57.7u
Cdone   done    0   10f
Climit  at_limit 0  10f

.option method=gear
.nodeset v(xdut.trip)=0 v(xdut.start)=0 v(xdut.ramp)=0 v(xdut.xedge.idle)={vdd} v(xdut.xedge.timed)={vdd} v(xdut.xedge.ready)={vdd} v(xdut.xedge.ready_b)=0

.control
set num_threads=1
* XSPICE cuts trtol to 1 for the search block. ngspice's default of 7, as in
* the benches without it, cuts the run by a third to a half
* (doc/failures/whole-coarse-step.md).
set xtrtol=7
save rst clk done at_limit iref xdut.code4 xdut.code3 xdut.code2 xdut.code1 xdut.code0
* done rises near 158 ns at every corner
tran 100p 175n

* ----------------------------------------------------------------------------
* Trimmed code and trim length
* ----------------------------------------------------------------------------

let half = vdd_level / 2
let t_release = -1
let t_done = -1
meas tran t_release when v(rst)=half fall=1
meas tran t_done when v(done)=half rise=1
let found = (t_release gt 0) * (t_done gt t_release)

let cycles = 0
let n = 0
while n lt 12
  let t_edge = 5n + 20n * n + 0.05n
  if (t_edge gt t_release) * (t_edge le t_done)
    let cycles = cycles + 1
  end
  let n = n + 1
end

let last = length(time) - 1
let at_limit = v(at_limit)[last] gt half
let code = 16 * (v(xdut.code4)[last] gt half) + 8 * (v(xdut.code3)[last] gt half) + 4 * (v(xdut.code2)[last] gt half) + 2 * (v(xdut.code1)[last] gt half) + (v(xdut.code0)[last] gt half)

* pin level that the bias sink must work into
let iref_pin_v = v(iref)[last]

echo "trim_found = $&found"
if found
  echo "trim_code = $&code"
  echo "trim_cycles = $&cycles"
  echo "trim_at_limit = $&at_limit"
else
  echo "trim_code = failed"
  echo "trim_cycles = failed"
  echo "trim_at_limit = failed"
end
echo "iref_pin_v = $&iref_pin_v"
.endc

.end
