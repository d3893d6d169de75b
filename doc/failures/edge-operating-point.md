# edge: operating point fails at ss_cold

## Failure

After the gating change the `edge` testbench stopped at ss_cold before the transient started, with "Transient op failed, timestep too small". Gmin stepping and source stepping both failed, and every figure came out as a failure.

Run: `tclsh scripts/sim.tcl tb/edge.sp ss_cold`.

## Cause

The ready latch is a cross-coupled NOR pair, and the stand-in comparator is steep. The solver had no starting point near a stable state, and the margin was small already (gmin stepping also failed before the change, and source stepping only just converged).

## Fix

The testbench gives a `.nodeset` for the reset state of the ready latch, the ready timer and the idle ramp. The operating point then converges directly.
