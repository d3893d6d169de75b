# core: comparator delay too long

## Failure

The first comparator had a delay of 1.65 ns from the ramp crossing vref to trip at the typical corner (`tcomp_ns`), against a target of about 1 ns.

## Cause

The tail carried 16 uA, and the NMOS mirror load and the gain-stage input were 2u/0.5u. Their gate capacitance on the mirror node and on the first-stage output set the delay.

## Fix

The tail was raised to about 24 uA, and the mirror devices and the gain-stage input were cut to 1u/0.25u. The delay is now 1.07 ns at tt and 1.19 ns at ss, -40 C.

## Run

`tclsh scripts/sim.tcl tb/core.sp tt` gave `tcomp_ns = 1.65` before and `1.07` after.
