# core: switch-line charge pumps the cascode rail after extraction

## 1 Failure

The first extraction of the drawn core gave a ramp delay that was not monotonic in code. The table below compares the delay of a few codes in the `core` testbench at tt on the schematic and on the extracted core (`tclsh scripts/sim.tcl tb/core.sp tt` and the same with `--core extracted`). Code 16 is 1.2 ns slower than expected and code 15 is slower than code 14.

| Code | Schematic | Extracted, first layout |
|---|---|---|
| 14 | 9.17 ns | 11.14 ns |
| 15 | 8.97 ns | 15.26 ns |
| 16 | 8.82 ns | 10.85 ns |

The extracted core also put the 10 ns code at 23.6 instead of 9.9.

## 2 Cause

Every switch line (`on[k]`, `onb[k]`) ran through all eleven columns of the array and carried 90 to 140 fF. Its driver pulls it down to the cascode rail vbc, so each falling line dumps its charge into vbc. The change from code 16 to 15 turns four bits on and dumped about 600 fC into 1.35 pF, and vbc rose from 0.2 V to 0.58 V. The unit cascodes then starved their sources (at ss_cold the unit current falls 5 % at vbc + 150 mV). The code was applied at the rising clock edge, together with the ramp start, so each trial carried the whole transient. The other part of the shift came from 112 fF of wiring on the ramp and 0.7 ns more comparator delay.

## 3 Fix

Three changes were made:
- Each switch line now runs only through the columns and up to the rows that hold its units, which leaves 13 to 58 fF a line.
- Six MIM capacitors of 29 um by 30 um over the array add about 7.8 pF to vbc.
- The trim search is clocked by the falling clock edge delayed by two kit delay cells, so each trial code reaches the DAC while the ramp is held in reset. The `core` and `edge` testbenches apply their codes the same way.

The ramp capacitor is 17.1 um square instead of 19.7 um, which puts the trim back near the middle of the code range with the extracted wiring.

## 4 Result

On the extracted core at tt the delay falls at every code step (`core_monotonic`), vbc stays at 0.200 V through the sweep, and the delay of the first ramp after a code change equals the steady delay. The trim lands at code 11 at tt, 13 at ss_hot and ss_cold and 10 at ff_cold (`tclsh scripts/sim.tcl --core extracted tb/trim.sp CORNER`).
