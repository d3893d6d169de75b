* outcal top level, hand-written
* ----------------------------------------------------------------------------
* outcal.spice    top level with trim logic and two channels
* ----------------------------------------------------------------------------

* The including deck brings in the cell netlists, dt_edge.spice,
* dt_sarclk.spice and the kit's standard-cell netlist, and builds
* build/cosim/cal_sar_cosim.so first.

.subckt outcal vdd vddh vss iref clk rst pwm hs ls done at_limit

* ----------------------------------------------------------------------------
* Calibration logic
* ----------------------------------------------------------------------------

* The search is clocked by the falling clock edge, delayed past the settling
* of dec by dt_sarclk. Each trial code then reaches the DAC while the ramp
* is held in reset, and the switch-line charge has settled when the next
* rising edge starts the ramp.
Xsarclk   vdd vss  clk      cal      clk_sar  dt_sarclk

Ain       [clk_sar rst dec] [clk_d rst_d dec_d] outcal_bridge_in
.model outcal_bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* pins follow the vectors of cal_sar_cosim, MSB first
Asar      [clk_d rst_d dec_d] [code4_d code3_d code2_d code1_d code0_d cal_d done_d limit_d] null outcal_sar
.model outcal_sar d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=10p

* The bridge drives at 1.2 V whatever the corner, so every output is
* restored to vdd by a kit buffer before it reaches an analog block.
Aout      [code4_d code3_d code2_d code1_d code0_d cal_d done_d limit_d] [code4_a code3_a code2_a code1_a code0_a cal_a done_a limit_a] outcal_bridge_out
.model outcal_bridge_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p)

Xbuf4     code4    code4_a  vdd vss sg13g2_buf_2
Xbuf3     code3    code3_a  vdd vss sg13g2_buf_2
Xbuf2     code2    code2_a  vdd vss sg13g2_buf_2
Xbuf1     code1    code1_a  vdd vss sg13g2_buf_2
Xbuf0     code0    code0_a  vdd vss sg13g2_buf_2
Xbufcal   cal_b    cal_a    vdd vss sg13g2_buf_2
Xbufdone  done     done_a   vdd vss sg13g2_buf_2
Xbuflimit at_limit limit_a  vdd vss sg13g2_buf_2

* Reset holds cal high on the analog side as well. The bridge output is not
* settled while the operating point is found with reset asserted, and a
* floating cal into the edge logic stops it converging.
Xcalrst   cal      cal_b    rst      vdd vss sg13g2_or2_2

* ----------------------------------------------------------------------------
* Dead-time core and edge logic
* ----------------------------------------------------------------------------

Xcore     vdd vss iref rst cal start code4 code3 code2 code1 code0 ramp trip dtcore
Xedge     vdd vss clk pwm cal trip start dec hs_in ls_in dt_edge

* ----------------------------------------------------------------------------
* Driver channels
* ----------------------------------------------------------------------------

Xhs_shift  vdd vddh vss hs_in hs_set hs_reset dt_shift
Xhs_latch  vddh vss hs_set hs_reset clear hs_latched dt_hvlatch
Xhs_driver vddh vss hs_latched hs dt_driver

Xls_shift  vdd vddh vss ls_in ls_set ls_reset dt_shift
Xls_latch  vddh vss ls_set ls_reset clear ls_latched dt_hvlatch
Xls_driver vddh vss ls_latched ls dt_driver

Xuvlo      vdd vddh vss clear dt_uvlo

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* placeholders until the top is drawn
Cw_start   start    vss  5f
Cw_trip    trip     vss  3f
Cw_dec     dec      vss  2f
Cw_cal     cal      vss  3f
Cw_code4   code4    vss  3f
Cw_code3   code3    vss  3f
Cw_code2   code2    vss  3f
Cw_code1   code1    vss  3f
Cw_code0   code0    vss  3f
Cw_hs_in   hs_in    vss  5f
Cw_ls_in   ls_in    vss  5f
Cw_clear   clear    vss  5f

.ends
