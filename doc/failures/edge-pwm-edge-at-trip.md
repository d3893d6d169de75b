# edge: PWM edge at the trip instant leaves both requests off

## Failure

A PWM pulse whose falling edge arrives while the q flip-flop is taking `pwm` on the rising edge of `trip` left q at 1 with `pwm` at 0. `pwm xor q` stayed high, start stayed high, the ramp stayed above vref and trip never rose again, so q could not be updated. Both requests stayed off until the next PWM edge.

The `edge` testbench at tt shows it on pulse 28 of the sweep (10.55 ns wide) with two variants of dt_edge:

| Variant | edge_settled | edge_min_gap_ns |
|---|---|---|
| no ready gate (start = `pwm xor q` in PWM mode) | 0 | 9.97 |
| ready cleared only by a fall of start, not by trip | 0 | 10.68 |
| ready cleared by trip and by a fall of start (as built) | 1 | 10.69 |

Run: `tclsh scripts/sim.tcl tb/edge.sp tt` on the deck with the variant cell in place of design/dt_edge.spice.

## Cause

The window is about 0.2 ns wide. The start runt that follows is too short to clear a ready latch that only watches start, and with no ready gate at all the ramp is also restarted before it is reset, which gives the 9.97 ns gap.

## Fix

In PWM mode the ready latch is cleared by trip and by start going low before the ready timer has run out. Every trip therefore forces start low, a full ramp reset and the timer, and the next start takes a fresh sample of `pwm`. The low side turns on after the recovery and one dead time.
