* startup: core supply ramp and dip under full driver supply
* ----------------------------------------------------------------------------
* startup.sp    both channels held off while vdd is low
* ----------------------------------------------------------------------------

.include ../build/netlist/dt_shift.spice
.include ../build/netlist/dt_hvlatch.spice
.include ../build/netlist/dt_driver.spice
.include ../build/netlist/dt_uvlo.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddh=3.3
.csparam vdd_level={vdd}
.csparam vddh_level={vddh}

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* vdd ramps from 0 over 400 ns, then dips to 0.7 V for 200 ns
Vvddh vddh 0 {vddh}
Vvdd  vdd  0 pwl(0 0 400n {vdd} 600n {vdd} 610n 0.7 810n 0.7 820n {vdd} 1u {vdd})

* hs input follows vdd (high), ls input stays low
Rhigh vdd  hs_drive 500
Rlow  ls_drive 0 500
Xbufh hs_in hs_drive vdd 0 sg13g2_buf_2
Xbufl ls_in ls_drive vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Two channels and one detector
* ----------------------------------------------------------------------------

Xuvlo    vdd vddh 0 clear dt_uvlo
Xshifth  vdd vddh 0 hs_in hs_set hs_reset dt_shift
Xlatchh  vddh 0 hs_set hs_reset clear hs_latched dt_hvlatch
Xdriverh vddh 0 hs_latched hs dt_driver
XCh      hs 0 cap_cmim w=57.7u l=57.7u
Xshiftl  vdd vddh 0 ls_in ls_set ls_reset dt_shift
Xlatchl  vddh 0 ls_set ls_reset clear ls_latched dt_hvlatch
Xdriverl vddh 0 ls_latched ls dt_driver
XCl      ls 0 cap_cmim w=57.7u l=57.7u

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd clear hs ls
tran 0.1n 1u

* Windows where vdd is below 0.8 V
* The dip window opens 20 ns after vdd falls through 0.8 V, to let clear and the
* driver respond, and closes when vdd rises through 0.8 V again.
let ramp_end = -1
let dip_start = -1
let dip_end = -1
meas tran ramp_end  when v(vdd)=0.8 rise=1
meas tran dip_start when v(vdd)=0.8 fall=1
meas tran dip_end   when v(vdd)=0.8 rise=2
let window_ok = (ramp_end gt 0) and (dip_start gt 0) and (dip_end gt 0)
let dip_open = dip_start + 20e-9

meas tran hs_ramp max v(hs) from=0 to=$&ramp_end
meas tran hs_dip  max v(hs) from=$&dip_open to=$&dip_end
meas tran ls_all  max v(ls) from=0 to=1u
meas tran hs_on   find v(hs) at=590n
meas tran hs_back find v(hs) at=990n

let max_out_v = hs_ramp
let max_out_v = max_out_v + (hs_dip - max_out_v) * (hs_dip gt max_out_v)
let max_out_v = max_out_v + (ls_all - max_out_v) * (ls_all gt max_out_v)
let startup_ok = window_ok and (max_out_v lt 0.3)
let hs_works = (hs_on gt 0.9 * vddh_level) and (hs_back gt 0.9 * vddh_level)

echo "startup_max_out_v = $&max_out_v"
echo "startup_hs_works = $&hs_works"
echo "startup_ok = $&startup_ok"
.endc

.end
