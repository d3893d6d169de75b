* dt_edge edge logic, hand-written
* ----------------------------------------------------------------------------
* dt_edge.spice    start mux, ready timer, flip-flops, gating
* ----------------------------------------------------------------------------

* Kit standard cells and dt_latch only. The including deck brings in the
* kit's standard-cell netlist and dt_latch.spice.

* The cell has no ramp input. The ramp reset is timed by the ready chain
* instead of sensed, because a reset level of a few millivolts cannot be
* detected reliably at every corner.

.subckt dt_edge vdd vss clk pwm cal trip start dec hs_in ls_in

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

* clk and pwm see the same load outside the cell
Xbclk     clk_i    clk                    vdd vss sg13g2_buf_1
Xbpwm     pwm_i    pwm                    vdd vss sg13g2_buf_1
Xcalb     calb     cal                    vdd vss sg13g2_inv_1
Xtripb    tripb    trip                   vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Start mux
* ----------------------------------------------------------------------------

* The clock passes an xor with a tied-low input so that the clock path and
* the pwm xor q path go through the same gates (start path budget 0.20 ns).
Xzero     zero                            vdd vss sg13g2_tielo
Xxclk     clk_x    clk_i    zero          vdd vss sg13g2_xor2_1
Xxpwm     pwm_x    pwm_i    q             vdd vss sg13g2_xor2_1
Xen       enable   ready    calb          vdd vss sg13g2_and2_1
Xnclk     sel_clk  clk_x    cal           vdd vss sg13g2_nand2_1
Xnpwm     sel_pwm  pwm_x    enable        vdd vss sg13g2_nand2_1
Xnstart   start_i  sel_clk  sel_pwm       vdd vss sg13g2_nand2_1
Xbstart   start    start_i                vdd vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Ready timer
* ----------------------------------------------------------------------------

* The chain runs while start and trip are both low, and every stage is
* cleared at once when either rises. Six stages outlast the ramp reset
* (0.7 pF from 0.4 V through the LV reset switch) at ss_cold.
Xidle     idle     trip     start         vdd vss sg13g2_nor2_1
Xdly1     dly1     idle                   vdd vss sg13g2_dlygate4sd3_1
Xrun1     run1     dly1     idle          vdd vss sg13g2_and2_1
Xdly2     dly2     run1                   vdd vss sg13g2_dlygate4sd3_1
Xrun2     run2     dly2     idle          vdd vss sg13g2_and2_1
Xdly3     dly3     run2                   vdd vss sg13g2_dlygate4sd3_1
Xrun3     run3     dly3     idle          vdd vss sg13g2_and2_1
Xdly4     dly4     run3                   vdd vss sg13g2_dlygate4sd3_1
Xrun4     run4     dly4     idle          vdd vss sg13g2_and2_1
Xdly5     dly5     run4                   vdd vss sg13g2_dlygate4sd3_1
Xrun5     run5     dly5     idle          vdd vss sg13g2_and2_1
Xdly6     dly6     run5                   vdd vss sg13g2_dlygate4sd3_1
Xrun6     timed    dly6     idle          vdd vss sg13g2_and2_1

* ready latch
* Cleared by trip and by start low before the timer has run out, which covers
* every fall of start. A PWM edge that lands while q is changing therefore
* still gets a full ramp reset and a fresh ramp.
Xwait     waiting  start    timed         vdd vss sg13g2_nor2_1
Xclear    clear    trip     waiting       vdd vss sg13g2_or2_1
Xready    ready    clear    ready_b       vdd vss sg13g2_nor2_1
Xreadyb   ready_b  timed    ready         vdd vss sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Decision flip-flop
* ----------------------------------------------------------------------------

* Master open while clk is high, slave while clk is low, so dec changes
* only after the falling edge and is steady at the rising edge.
Xclkn     clk_n    clk_i                  vdd vss sg13g2_inv_1
Xdecm     vdd vss  trip     clk_i   dec_m dt_latch
Xdecs     vdd vss  dec_m    clk_n   dec   dt_latch

* ----------------------------------------------------------------------------
* q flip-flop
* ----------------------------------------------------------------------------

* Clocked by the rising edge of trip, both stages open during cal. The
* master gate takes one inverter more than the slave gate, so at the fall of
* trip the slave closes before the master opens.
Xtripd    trip_d   tripb                  vdd vss sg13g2_inv_1
Xgatem    gate_m   trip_d   calb          vdd vss sg13g2_nand2_1
Xgates    gate_s   tripb    calb          vdd vss sg13g2_nand2_1
Xqm       vdd vss  pwm_i    gate_m  q_m   dt_latch
Xqs       vdd vss  q_m      gate_s  q     dt_latch

* ----------------------------------------------------------------------------
* Gating
* ----------------------------------------------------------------------------

* Turn-on enters at pin A, next to the output of the NMOS stack, so that the
* slow rising edge of the and3 is as fast as it can be. Turn-off enters at
* pin C. Both sides use the same cell and pins.
* The low side gets q through one inverter, so the high side gets pwm through
* one inverter more than the low side. Turn-on minus turn-off is then the same
* on both edges.
Xpwmb     pwm_b    pwm_i                  vdd vss sg13g2_inv_1
Xpwmd     pwm_d    pwm_b                  vdd vss sg13g2_inv_1
Xqb       q_b      q                      vdd vss sg13g2_inv_1
Xhs       hs_in    q        calb    pwm_d vdd vss sg13g2_and3_2
Xls       ls_in    q_b      calb    pwm_b vdd vss sg13g2_and3_2

.ends dt_edge
