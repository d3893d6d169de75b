# sar: dec settled only 0.35 ns ahead of the search clock

## 1 Failure

When `cal_sar` was first taken through the OpenROAD flow, its constraints gave dec the whole low phase of the clock, as if the search ran on the rising edge. The search runs on the falling clock edge delayed by an inverter and two kit delay cells, while dec comes from the decision flip-flop on the undelayed falling edge. `tb/sarclk.sp` measured the delay of that chain and the clock-to-dec delay of the flip-flop: the margin between them was 0.50 ns at tt, 0.77 ns at ss_hot and 0.35 ns at ff_cold. The synthesised path from dec through the kept-bit logic to the code registers, with setup, is about 0.4 ns at the fast corner and 0.8 ns at the slow one, so the margin did not cover it at ff_cold. The transistor benches could not show it, because the d_cosim model of `cal_sar` takes dec after 10 ps.

## 2 Cause

The two delay cells were chosen so that each trial code settles during the ramp reset (review item F6). Only the switch-line charge was budgeted then, not the logic path behind dec.

## 3 Fix

The search clock comes from `dt_sarclk`, an inverter and six `sg13g2_dlygate4sd3_1`. The code still reaches the DAC about 6 ns before the ramp starts at ss_hot. The flow's constraints give dec a budget of the period less 1.2 ns, and the row `sar_clock_margin` holds the measured margin to at least 1.2 ns at every corner.

## 4 Result

`tb/sarclk.sp` (`make sim BENCH=sarclk`) printed a margin of 1.87 ns at tt, 2.97 ns at ss_hot, 2.34 ns at ss_cold and 1.28 ns at ff_cold. The flow then met setup with 0.17 ns of slack at its slow corner on the dec path with the 5 % derate, and the trim at tt still ended on code 11 in 8 cycles.
