# whole: operating point fails with reset asserted

## 1 Failure

The first run of the `whole` testbench stopped before the transient. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node of the circuit read nan (`tclsh scripts/sim.tcl tb/whole.sp tt`). After the fix below the same deck still failed in the same way at ss_cold under `signoff run signoff/outcal.toml`.

## 2 Cause

The trim logic reaches the analog blocks through the d_cosim bridges, and `cal` from the bridge is not settled while the operating point is searched. With `cal` driven from the bridge, the edge logic and its latches had no consistent solution. Replacing only the `cal` bridge output with a fixed level let the same circuit converge, which located the fault. At ss_cold the ready latch and the timer of the edge logic also needed a starting guess, as in the `edge` testbench.

## 3 Fix

`cal` on the analog side is the OR of the buffered bridge output and the `rst` pin (`Xcalrst` in the top level), so reset holds the edge logic in the trim state from the pin itself. `tb/whole.sp` gives the reset state of the edge logic as a `.nodeset` (trip, start and ramp low, the timer and ready high).

## 4 Result

`tclsh scripts/sim.tcl tb/whole.sp tt` and `tclsh scripts/sim.tcl tb/whole.sp ss_cold` both complete with `works = 1`.

## 5 Mismatch draws at ss_cold

In the 30 mismatch runs of `signoff run signoff/outcal.toml` at ss_cold, the operating point of samples 18, 20, 27 and 28 still failed in the same way (all nodes nan), while the other 26 ran. With the deck of sample 18 cut to an operating point alone, more gmin and source steps (200 each) and larger iteration limits did not help. A shunt of 1 Tohm from every node to ground (`rshunt=1e12`) converged at once. The shunt gives every node a DC path, so the likely cause is a node that has none while reset holds the circuit. Which node it is was not found.

`tb/whole.sp` now sets `rshunt=1e12`. It draws 1 pA at 1 V from each node, far below any current of the circuit. The full transients of samples 18, 20, 27 and 28 then completed with `works = 1`, `flips = 1` and dead times of 10.28 to 10.39 ns, and samples 1 and 2 moved by less than 0.001 ns against the runs without the shunt (the deck of each sample run directly in ngspice, ss_cold, seeds 1, 2, 18, 20, 27 and 28).
