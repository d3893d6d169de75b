* sarclk: search clock against the settling of dec
* ----------------------------------------------------------------------------
* sarclk.sp    margin from dec to the search clock edge
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/netlist/dt_latch.spice
.include ../design/dt_edge.spice
.include ../design/dt_sarclk.spice

.param vdd=1.2 vddh=3.3 tr=100p
.csparam vdd_level={vdd}
.option method=gear

.nodeset v(trip)=0 v(start)=0 v(xedge.idle)={vdd} v(xedge.timed)={vdd}
+ v(xedge.ready)={vdd} v(xedge.ready_b)=0

* ----------------------------------------------------------------------------
* Clock, trip and the cells
* ----------------------------------------------------------------------------

* trip rises early in the second cycle, so dec rises after its falling edge
Vdd       vdd      0        {vdd}
Vclk      clk_s    0        PULSE(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
Rclk      clk_s    clk      200
Vcal      cal      0        {vdd}
Vpwm      pwm      0        0
Vtrip     trip_s   0        PWL(0 0 27n 0 {27n+tr} {vdd})
Xtrip     trip     trip_s   vdd 0 sg13g2_buf_1

Xedge     vdd 0 clk pwm cal trip start dec hs_in ls_in dt_edge
Xsarclk   vdd 0 clk cal clk_sar dt_sarclk

* estimated loads: the bridge inputs and the core's start
Cstart    start    0        10f
Cdec      dec      0        2f
Csar      clk_sar  0        2f
Xhs       hs_n     hs_in    vdd 0 sg13g2_inv_1
Xls       ls_n     ls_in    vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(clk) v(dec) v(clk_sar)
tran 10p 50n 0 100p

let half = vdd_level / 2
let t_fall = -1
let t_dec = -1
let t_sar = -1
meas tran t_fall when v(clk)=$&half fall=1 from=30n
meas tran t_dec  when v(dec)=$&half rise=1 from=30n
meas tran t_sar  when v(clk_sar)=$&half rise=1 from=30n
let found = (t_fall gt 0) * (t_dec gt t_fall) * (t_sar gt t_fall)
let dec_ns = 1e9 * (t_dec - t_fall)
let delay_ns = 1e9 * (t_sar - t_fall)
let margin_ns = delay_ns - dec_ns
if found
  echo "sarclk_dec_ns = $&dec_ns"
  echo "sarclk_delay_ns = $&delay_ns"
  echo "sarclk_margin_ns = $&margin_ns"
else
  echo "sarclk_dec_ns = failed"
  echo "sarclk_delay_ns = failed"
  echo "sarclk_margin_ns = failed"
end
.endc

.end
