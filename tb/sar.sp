* sar: cal_sar through d_cosim with bridges and kit buffers
* ----------------------------------------------------------------------------
* sar.sp    trim search with a stand-in decision
* ----------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vddh=3.3
.param tr=150p target=13
.option method=gear

Vdd       vdd      0        {vdd}
Vss       vss      0        0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 50 MHz clock, reset released between clock edges
Vclk      clk_s    0        PULSE(0 {vdd} 5n {tr} {tr} {10n-tr} 20n)
Rclk      clk_s    clk      500
Vrst      rst_s    0        PWL(0 {vdd} 33.7n {vdd} {33.7n+tr} 0)
Rrst      rst_s    rst      500

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

Ain       [clk rst dec] [clk_d rst_d dec_d] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Pin order follows the vectors of cal_sar_cosim, MSB first
Asar      [clk_d rst_d dec_d] [code4_d code3_d code2_d code1_d code0_d cal_d done_d limit_d] null sar
.model sar d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=10p

Aout      [code4_d code3_d code2_d code1_d code0_d cal_d done_d limit_d]
+         [code4_a code3_a code2_a code1_a code0_a cal_a done_a limit_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p)

Xbuf4     code4    code4_a  vdd vss sg13g2_buf_2
Xbuf3     code3    code3_a  vdd vss sg13g2_buf_2
Xbuf2     code2    code2_a  vdd vss sg13g2_buf_2
Xbuf1     code1    code1_a  vdd vss sg13g2_buf_2
Xbuf0     code0    code0_a  vdd vss sg13g2_buf_2
Xbufcal   cal      cal_a    vdd vss sg13g2_buf_2
Xbufdone  done     done_a   vdd vss sg13g2_buf_2
Xbuflimit at_limit limit_a  vdd vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Stand-in decision
* ----------------------------------------------------------------------------

* Bench only. A code above target is read as a ramp that trips inside the
* high time. The line delays it by half a clock period, so dec changes near
* the falling edge as it does behind the decision flip-flop.
Bvalue    value    0        V = 16*u(v(code4)-0.5*v(vdd)) + 8*u(v(code3)-0.5*v(vdd))
+   + 4*u(v(code2)-0.5*v(vdd)) + 2*u(v(code1)-0.5*v(vdd)) + u(v(code0)-0.5*v(vdd))
Rvalue    value    0        1meg
Bfast     fast     0        V = v(vdd)*u(v(value) - {target} - 0.5)
Tdelay    fast     0        fast_d   0        Z0=50 TD=10n
Rline     fast_d   0        50
Rdec      fast_d   dec_r    500
Cdec      dec_r    0        20f
Xdec      dec      dec_r    vdd vss sg13g2_buf_1

* Loads of the DAC switches and the edge logic
Xload4    load4    code4    vdd vss sg13g2_inv_2
Xload3    load3    code3    vdd vss sg13g2_inv_2
Xload2    load2    code2    vdd vss sg13g2_inv_2
Xload1    load1    code1    vdd vss sg13g2_inv_2
Xload0    load0    code0    vdd vss sg13g2_inv_2
Xloadcal  loadcal  cal      vdd vss sg13g2_inv_2
Xloaddone loaddone done     vdd vss sg13g2_inv_2
Xloadlim  loadlim  at_limit vdd vss sg13g2_inv_2

.csparam vdd_level={vdd}
.csparam target={target}

.control
set num_threads=1
save clk rst dec cal done at_limit code4 code3 code2 code1 code0
tran 100p 300n

let vh = vdd_level/2
let missing = -1e9

* ---- reset state ----
let cal_reset = missing
let done_reset = missing
meas tran cal_reset find v(cal) at=30n
meas tran done_reset find v(done) at=30n

* ---- trim length ----
* Clock edges are at 5 ns + 20 ns * n
let t_release = missing
let t_done = missing
meas tran t_release when v(rst)=$&vh fall=1
meas tran t_done when v(done)=$&vh rise=1
let edge_0 = 5n + 75p
let cal_cycles = floor((t_done - edge_0)/20n) - floor((t_release - edge_0)/20n)

* ---- final state ----
let bit4 = missing
let bit3 = missing
let bit2 = missing
let bit1 = missing
let bit0 = missing
let cal_end = missing
let done_end = missing
let limit_end = missing
meas tran bit4 find v(code4) at=295n
meas tran bit3 find v(code3) at=295n
meas tran bit2 find v(code2) at=295n
meas tran bit1 find v(code1) at=295n
meas tran bit0 find v(code0) at=295n
meas tran cal_end find v(cal) at=295n
meas tran done_end find v(done) at=295n
meas tran limit_end find v(at_limit) at=295n
let code = 16*(bit4 gt vh) + 8*(bit3 gt vh) + 4*(bit2 gt vh) + 2*(bit1 gt vh) + (bit0 gt vh)

let readings = vector(12)
let readings[0] = cal_reset
let readings[1] = done_reset
let readings[2] = t_release
let readings[3] = t_done
let readings[4] = bit4
let readings[5] = bit3
let readings[6] = bit2
let readings[7] = bit1
let readings[8] = bit0
let readings[9] = cal_end
let readings[10] = done_end
let readings[11] = limit_end
let measured = vecmin(readings) ne missing
let reset_ok = (cal_reset gt vh)*(done_reset lt vh)*measured
let finished = (cal_end lt vh)*(done_end gt vh)*measured
let code_ok = (code eq target)*measured
let at_limit = (limit_end gt vh)*measured
if measured eq 0
  let cal_cycles = 999
  let code = -1
end

echo "sar_measured = $&measured"
echo "sar_reset_ok = $&reset_ok"
echo "sar_finished = $&finished"
echo "sar_code = $&code"
echo "sar_code_ok = $&code_ok"
echo "sar_at_limit = $&at_limit"
echo "cal_cycles = $&cal_cycles"
.endc

.end
