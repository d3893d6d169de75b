# core: DAC current shifted by code changes

## Failure

The delay of a ramp in the trim clock differed from the delay of an isolated ramp at the same code. At code 31 and the typical corner the trim-clock delay was 0.12 ns longer (`trim_offset_ns = 0.124`), about 1.5 % of the ramp time and above the 0.10 ns that the error budget allows for DAC settling.

## Cause

At every code change the bit switches pull up to 31 cascode gates from vdd down to vbc. That charge went into vbc, which was then the cascode tap of the mirror's own bias loop, and flowed through the tap resistor into vbp. With repeated trials vbc rose by about 5 mV and vbp by about 2 mV, and the 2 mV on vbp lowered every unit current by about 2.5 %. The comparator's tail and load devices (15u/1u and 6u/1u) added a kick on vbp at every trip.

## Fix

The cascode gate rail vbc is now an rppd divider at vdd / 6 with its own 1.5 pF decoupling capacitor, apart from the bias loop. The mirror's reference cascode takes its gate from an internal tap. The comparator's tail and load devices are short and narrow (5.4u/0.25u and 3u/0.25u). vbp now stays within 0.5 mV through the whole sweep.

## Run

`tclsh scripts/sim.tcl tb/core.sp tt` showed `trim_offset_ns = 0.124` before the fix and `-0.018` after it.
