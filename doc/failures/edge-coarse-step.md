# edge: a coarser time step changes the pulse sweep

## 1 Failure

The `edge` testbench was run at tt with a maximum time step above its 100 ps, to cut its CPU time. With 1 ns it stopped at 274 ns with "Timestep too small ... trouble with node iref", near the end of the fourth PWM pulse. With 0.5 ns and 0.25 ns it ran to the end, but the sweep gave other results, as listed below.

| Maximum step | edge_turn_ons | edge_min_gap_ns | edge_setup_skew_ns | edge_ready_margin_ns | CPU time |
|---|---|---|---|---|---|
| 100 ps (as built) | 64 | 9.30 | 0.079 | 3.66 | 367 s |
| 0.25 ns | 65 | 9.16 | 0.042 | 3.66 | 332 s |
| 0.5 ns | 55 | 8.80 | 0.417 | 3.00 | 308 s |
| 1 ns | stopped | | | | |

Run: `tclsh scripts/sim.tcl --core extracted tb/edge.sp tt` with the fourth argument of the `tran` line changed, extracted core.

## 2 Cause

Pulses 17 to 37 of the sweep end within 1 ns of the trip instant, in 50 ps steps, so the decision of the q flip-flop and of the ready latch on each of them rests on a few picoseconds. A larger step moves those decisions, and with them the number of turn-ons and the smallest gap. The setup skew is read from the same flip-flop. The bias reference node also stalls the solver when the step is let grow to 1 ns, as it did at ff_cold with 0.5 pF on the pin.

## 3 Fix

`edge` keeps its 100 ps maximum step, and its pulses and gaps stay as they are, so its CPU time is unchanged.
