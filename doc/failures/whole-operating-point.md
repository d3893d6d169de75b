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

## 6 The nodes without a DC path

The operating point of `whole` was solved at ss_cold, seed 4 (one of the draws that fails without the shunt) with the shunt at 10 Gohm, 1 Tohm and 100 Tohm, and every node voltage was compared (a scratch deck of `whole` cut to an operating point, run through `tclsh scripts/sim.tcl DECK ss_cold "" "" "" 4`). A node that the shunt sets moves with it. Those nodes are listed below, and every other node moved by less than 1 uV.

| Node | 10 Gohm | 1 Tohm | 100 Tohm |
|---|---|---|---|
| x of each of the 36 dummy DAC units (and the dummy units beside the mirror) | 0.002 V | 0.14 V | 1.04 V |
| stack node of the ready latch NOR (`xreadyb`) | 0.003 V | 0.18 V | 1.03 V |
| series nodes of the clocked inverters of the decision flip-flop | 0.001 V | 0.06 V | 0.81 V |
| stack nodes inside kit cells of the edge logic (xor, nand, and3) | below 0.1 V change | | |

Each is the shared node of transistors that are all off under reset: in a dummy unit all three PMOS have their gates at vdd, and in a stack both series devices are off. In silicon such a node is set by junction leakage, which at -40 C is far below the simulator's conductance floor, so the solver has no defined value for it and the search fails for some draws. Tying the dummy units' switch gate to vss would give their node a path, but the stack nodes inside the kit cells and the latch would remain, so the shunt stays.

The shunt is harmless for the figures. It draws at most 1 pA at 1 V from a node, six decades below the 0.5 uA of one DAC unit, and the nodes it sets carry no current and drive no gate while they float. Samples 1 and 2 moved by less than 0.001 ns with it (section 5).
