# edge: dt_latch netlist rule failed on pin direction

## Failure

`make build/netlist/dt_latch.spice` wrote a correct netlist but xschem exited with status 10, so the rule failed.

## Cause

The symbol declares vdd and vss as inout while the schematic used input pins for them. xschem reports the mismatch only through its exit status.

## Fix

vdd and vss are iopin instances in the schematic.
