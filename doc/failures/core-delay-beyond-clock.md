# core: low codes never trip in a 10 ns clock high time

## Failure

With start driven as a 50 MHz, 50 % clock, every code below about 18 gave no trip, and no delay could be measured for them.

## Cause

With 10 ns at code 16, the delay at code 0 is about 14.5 ns. A ramp that is still below vref when start falls is reset and never trips. This is the intended behaviour during the trim (the decision reads 0), but it hides the low half of the delay curve.

## Fix

The sweep of the `core` testbench uses a 30 ns clock with a 20 ns high time, and start falls shortly after trip, as it does in PWM mode. A trim phase at 50 MHz and code 31 then follows, and its delay is compared with the isolated delay (`trim_offset_ns`).

## Run

`tclsh scripts/sim.tcl tb/core.sp tt`, first version of the testbench.
