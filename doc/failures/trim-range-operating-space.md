# trim: code range short of the operating space

## 1 Failure

The sign-off corners pair the worst capacitor with 1.08 V and the best with 1.32 V, so the product of ramp capacitance and vref is nearly the same at all four and the trimmed codes spanned only 10 to 13. A part with the worst passives at 1.32 V, or the best at 1.08 V, sees no such cancellation, and with the bias reference 20 % off as well the trim ran out of code. `trim` on the extracted core stopped at code 31 at tt, 1.32 V, worst passives and 8 uA (at -40 C and at 125 C) and at ss, -40 C with the same, and at code 0 at 1.08 V with the best passives and 12 uA at tt, 27 C, at ss, -40 C and at ff, 125 C.

## 2 Cause

The DAC spanned 32 to 63 units (32 base units and a 5-bit code), a ratio of 2 to 1, while the needed current spans about 2.2 to 1 over the operating space. Capacitor, supply and bias reference alone give 1.22 x 1.22 x 1.5. With two spare codes at each end, a base of B units covers (B + 29) / (B + 2), which needs B of 20 or less.

## 3 Fix

The base was cut to 16 units, so the DAC spans 16 to 47 units and 2.5 to 1 between codes 2 and 29. The 16 sites of the array that the base gave up are dummies, placed point symmetric about the centre unit like every group. The ramp capacitor was made smaller, 14.6 by 11.8 um, so that the code of a 10 ns ramp delay on the extracted core lies at the middle, in log terms, of the codes that the extreme pairings need.

## 4 Result

The codes below come from the `core` testbench (code of a 10 ns ramp delay) and the `trim` testbench (trimmed code) on the extracted core, run with `tclsh scripts/sim.tcl --core extracted`. The first pairing needs the most units and the last the fewest.

| Process | vdd | Temperature | Passives | Reference | `core` code_10ns | `trim` code |
|---|---|---|---|---|---|---|
| ss | 1.32 V | 125 C | wcs | 8 uA | 25.9 | 28 |
| tt | 1.32 V | 125 C | wcs | 8 uA | 25.2 | |
| ss | 1.32 V | -40 C | wcs | 8 uA | 25.1 | |
| tt | 1.20 V | 27 C | typ | 10 uA | 12.0 | |
| ff | 1.08 V | 125 C | bcs | 12 uA | 3.7 | |
| ff | 1.08 V | -40 C | bcs | 12 uA | 3.5 | 4 |

The trim lands about one code above the `core` figure, because the start path and the setup of the decision flip-flop take part of the 10 ns high time. The pairings of this table are in the `make crossings` list.
