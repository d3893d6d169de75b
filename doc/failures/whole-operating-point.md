# whole: operating point fails with reset asserted

## 1 Failure

The first run of the `whole` testbench stopped before the transient. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node of the circuit read nan (`tclsh scripts/sim.tcl tb/whole.sp tt`). After the fix below the same deck still failed in the same way at ss_cold under `signoff run signoff/outcal.toml`.

## 2 Cause

The trim logic reaches the analog blocks through the d_cosim bridges, and `cal` from the bridge is not settled while the operating point is searched. With `cal` driven from the bridge, the edge logic and its latches had no consistent solution. Replacing only the `cal` bridge output with a fixed level let the same circuit converge, which located the fault. At ss_cold the ready latch and the timer of the edge logic also needed a starting guess, as in the `edge` testbench.

## 3 Fix

`cal` on the analog side is the OR of the buffered bridge output and the `rst` pin (`Xcalrst` in the top level), so reset holds the edge logic in the trim state from the pin itself. `tb/whole.sp` gives the reset state of the edge logic as a `.nodeset` (trip, start and ramp low, the timer and ready high).

## 4 Result

`tclsh scripts/sim.tcl tb/whole.sp tt` and `tclsh scripts/sim.tcl tb/whole.sp ss_cold` both complete with `works = 1`.
