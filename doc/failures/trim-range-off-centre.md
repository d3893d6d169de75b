# trim: code range off centre

## 1 Failure

The trim landed at code 18 at tt, 20 at ss_cold and 16 at ff_cold, that is 48 to 52 of the 63 units. A bias reference 17 % low already ran out of code at ss_cold: with 8 uA instead of 10 uA the code stopped at 31 and the dead times read 10.56 and 10.59 ns. The `core` row put the 10 ns code at 14.9 to 16.0 because it leaves out the start and decision path that the trim includes, so it overstated the margin.

## 2 Cause

The ramp capacitor was sized for 10 ns at code 16 from the ramp and comparator alone. The start path and the setup of the decision flip-flop take about 1 ns of the 10 ns high time as well, so the trim needs more current than the ramp alone.

## 3 Fix

The ramp capacitor was made smaller, 19.7 um square on the schematic and then 17.1 um square once the drawn core added its own wiring to the ramp (see `core-switch-line-charge.md`). The `trim` testbench runs reset and trim of the whole circuit (no PWM) and gives the trimmed code, so the rows `trim_code_range` and `trim_cycles` hold it at 8 uA and 12 uA at every corner.

## 4 Result

The trimmed codes below come from the sign-off run of `signoff/outcal.toml` on the extracted core (`trim` at 8 and 12 uA, `whole` at 10 uA).

| Corner | 10 uA, first cut | 10 uA | 8 uA | 12 uA |
|---|---|---|---|---|
| tt | 18 | 11 | 23 | 4 |
| ss_hot | 20 | 13 | 25 | 5 |
| ss_cold | 20 | 13 | 25 | 5 |
| ff_cold | 16 | 10 | 21 | 3 |
