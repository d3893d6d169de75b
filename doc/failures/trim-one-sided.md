# trim: the search ended on the slow side of the code step

## 1 Failure

Every trimmed dead time lay above 10 ns, by up to one code step: 10.19 to 10.35 ns at the four corners on the extracted core, with code steps of 0.25 to 0.45 ns near the trimmed codes.

## 2 Cause

The search clears a trial bit when the ramp trips within the clock's high time, so it ends on the code whose delay is at or above the high time, with the next code below it. The error is always between zero and one step, and always slow. A half unit that is on during the search would move it to between half a step and one and a half steps.

## 3 Fix

A half unit, two unit sources in series on vbp with their own steering pair, is off while `cal` is high (reset and search) and on after `done`. The ramp current after the trim is then half a unit higher than during the search, so the dead time moves from the slow edge of the step to its middle, and the error lies within half a step either way. The model carries the half unit as its own current, fitted from the DAC run with `cal` low (0.209 to 0.279 uA, 0.50 to 0.51 of a unit at the four corners, `make model`).

## 4 Result

The rows `centred_trim_rise` and `centred_trim_fall` (9.7 to 10.3 ns at every corner) hold the trimmed dead time on the extracted core. In the CI run of the revision with the half unit the dead times were 10.07 to 10.19 ns at the four corners, against 10.19 to 10.35 ns before. They sit above 10 ns at every corner, where the path terms outside the ramp and what is left of the code step add up.
