# model: a coarser step in the ramp deck moves the fitted comparator delay

## 1 Failure

The ramp deck of the model fit (`model/ramp.sp`) was run with a 0.5 ns maximum step instead of 100 ps, to cut the CPU time of the `model` testbench. Its run took 7 s instead of 20 s, but the fit moved, as listed below.

| Maximum step | ramp_offset_ns | comp_delay16_ns | fit_residual_ns | ramp_capacitance_pf |
|---|---|---|---|---|
| 100 ps (as built) | -0.1440 | 1.6733 | 0.0173 | 0.58940 |
| 0.5 ns | -0.1429 | 1.5699 | 0.0531 | 0.58930 |

Run: `tclsh model/bench.tcl --out DIR --point tt 1.20 27 3.3 typ typ`, extracted core.

## 2 Cause

The fit splits each ramp delay at the instant where the ramp crosses vref, read between two samples, and fits the comparator delay against the ramp slope over five codes. With steps of up to 0.5 ns on the linear part of the ramp, the small errors of that crossing tilt the fitted line, so comp_delay16_ns moved by 0.10 ns. The `core` testbench measures from start to trip, and its figures moved by less than 0.02 ns with the same step.

## 3 Fix

`model/ramp.sp` keeps its 100 ps maximum step.
