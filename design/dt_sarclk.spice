* dt_sarclk search clock, hand-written
* ----------------------------------------------------------------------------
* dt_sarclk.spice    falling clock edge delayed for the trim search
* ----------------------------------------------------------------------------

* The search takes dec on the falling clock edge delayed by six kit delay
* cells, about 1.5 ns at ff_cold and 3.4 ns at ss_hot. dec settles within
* 0.4 ns of the edge, so the search logic gets more than 1 ns to take it,
* and the trial code still reaches the DAC some 6 ns before the ramp starts.

.subckt dt_sarclk vdd vss clk cal clk_sar

* The chain runs only while cal is high. done rises a few ns after a
* falling clock edge, while clk is low, so the gate closes without a
* glitch and the chain stays still through PWM.
Xgate     clk_n    clk      cal      vdd vss sg13g2_nand2_1
Xdly1     dly1     clk_n    vdd vss sg13g2_dlygate4sd3_1
Xdly2     dly2     dly1     vdd vss sg13g2_dlygate4sd3_1
Xdly3     dly3     dly2     vdd vss sg13g2_dlygate4sd3_1
Xdly4     dly4     dly3     vdd vss sg13g2_dlygate4sd3_1
Xdly5     dly5     dly4     vdd vss sg13g2_dlygate4sd3_1
Xdly6     clk_sar  dly5     vdd vss sg13g2_dlygate4sd3_1

.ends dt_sarclk
