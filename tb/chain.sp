* chain: one 3.3 V channel, shifter to latch to driver into 5 pF
* ----------------------------------------------------------------------------
* chain.sp    one driver channel with its clear detector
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
* Supplies and input
* ----------------------------------------------------------------------------

* vdd rises from 0 after 0.5 ns so that the detector starts with clear high
Vvddh  vddh  0  {vddh}
Vvdd   vdd   0  pwl(0 0 0.5n 0 2.5n {vdd})
Vpulse pulse 0  pulse(0 {vdd} 15n 150p 150p 14.85n 60n)
Rpulse pulse drive 500
Xbuf   in drive vdd 0 sg13g2_buf_2

* estimated wire load
Cin    in 0 2f

* ----------------------------------------------------------------------------
* Channel and load
* ----------------------------------------------------------------------------

Xshift  vdd vddh 0 in set reset dt_shift
Xlatch  vddh 0 set reset clear latched dt_hvlatch
Xdriver vddh 0 latched out dt_driver
Xuvlo   vdd vddh 0 clear dt_uvlo
XCload  out 0 cap_cmim w=57.7u l=57.7u

.option method=gear reltol=1e-4

.control
set num_threads=1
save in set reset clear latched out xlatch.delayed
tran 5p 45n

let half = vddh_level / 2
let low  = 0.1 * vddh_level
let high = 0.9 * vddh_level
let mid  = vdd_level / 2

* Delays and edges
* Every figure starts at -1, so a failed measure leaves -1 and clears meas_ok.
let tin_rise = -1
let tin_fall = -1
let tout_rise = -1
let tout_fall = -1
let edge_rise = -1
let edge_fall = -1
meas tran tin_rise  when v(in)=mid rise=1
meas tran tin_fall  when v(in)=mid fall=1
meas tran tout_rise when v(out)=half rise=1
meas tran tout_fall when v(out)=half fall=1
meas tran edge_rise trig v(out) val=low rise=1 targ v(out) val=high rise=1
meas tran edge_fall trig v(out) val=high fall=1 targ v(out) val=low fall=1

* Shifter nodes and the delayed copy of the latch
let set_fall = -1
let set_rise = -1
let reset_fall = -1
let reset_rise = -1
let delayed_rise = -1
let delayed_fall = -1
let set_free = -1
let reset_free = -1
meas tran set_fall     when v(set)=half fall=1 td=10n
meas tran reset_rise   when v(reset)=half rise=1 td=10n
meas tran reset_free   when v(reset)=high rise=1 td=10n
meas tran reset_fall   when v(reset)=half fall=1 td=20n
meas tran set_rise     when v(set)=half rise=1 td=20n
meas tran set_free     when v(set)=high rise=1 td=20n
meas tran delayed_rise when v(xlatch.delayed)=low rise=1 td=10n
meas tran delayed_fall when v(xlatch.delayed)=high fall=1 td=20n

* Levels at rest
meas tran set_idle     find v(set) at=14.9n
meas tran reset_idle   find v(reset) at=14.9n
meas tran out_idle     find v(out) at=14.9n
meas tran set_on       find v(set) at=29.9n
meas tran reset_on     find v(reset) at=29.9n
meas tran out_on       find v(out) at=29.9n
meas tran set_off      find v(set) at=44.9n
meas tran reset_off    find v(reset) at=44.9n
meas tran out_off      find v(out) at=44.9n
meas tran set_lowest   min v(set) from=10n to=45n
meas tran reset_lowest min v(reset) from=10n to=45n
meas tran clear_start  find v(clear) at=0.2n
meas tran clear_max    max v(clear) from=10n to=45n

* Figures
* ngspice takes ">" in a command line as a redirect, so comparisons use gt and lt.
let meas_ok = (tin_rise gt 0) and (tin_fall gt 0) and (tout_rise gt 0) and (tout_fall gt 0) and (edge_rise gt 0) and (edge_fall gt 0) and (set_fall gt 0) and (set_rise gt 0) and (reset_fall gt 0) and (reset_rise gt 0) and (delayed_rise gt 0) and (delayed_fall gt 0) and (set_free gt 0) and (reset_free gt 0)
let ton_ns  = (tout_rise - tin_rise) * 1e9
let toff_ns = (tout_fall - tin_fall) * 1e9
let skew_ns = ton_ns - toff_ns
let edge_ns = 1e9 * (edge_fall + (edge_rise - edge_fall) * (edge_rise gt edge_fall))
let shift_on  = set_fall - tin_rise
let shift_off = reset_fall - tin_fall
let shift_ns  = 1e9 * (shift_off + (shift_on - shift_off) * (shift_on gt shift_off))
let both_on  = reset_rise - set_fall
let both_off = set_rise - reset_fall
let both_low_ns = 1e9 * (both_off + (both_on - both_off) * (both_on gt both_off))
let margin_on  = delayed_rise - reset_free
let margin_off = delayed_fall - set_free
let hold_margin_ns = 1e9 * (margin_off + (margin_on - margin_off) * (margin_on lt margin_off))
let flip = meas_ok and (set_idle gt high) and (reset_idle lt low) and (out_idle lt low) and (set_on lt low) and (reset_on gt high) and (out_on gt high) and (set_off gt high) and (reset_off lt low) and (out_off lt low)
let clear_ok = (clear_start gt high) and (clear_max lt low)
let lowest_v = set_lowest + (reset_lowest - set_lowest) * (reset_lowest lt set_lowest)

echo "chain_ton_ns = $&ton_ns"
echo "chain_toff_ns = $&toff_ns"
echo "chain_skew_ns = $&skew_ns"
echo "chain_edge_ns = $&edge_ns"
echo "chain_shift_ns = $&shift_ns"
echo "chain_both_low_ns = $&both_low_ns"
echo "chain_hold_margin_ns = $&hold_margin_ns"
echo "chain_meas_ok = $&meas_ok"
echo "chain_flip = $&flip"
echo "chain_clear_ok = $&clear_ok"
echo "chain_lowest_v = $&lowest_v"
.endc

.end
