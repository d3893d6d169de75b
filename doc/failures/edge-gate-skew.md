# edge: turn-on against turn-off gating over budget at ss_cold

## Failure

The gating budget allows 0.10 ns between the turn-on gate and the turn-off gate (Outcal architecture, section 4.1). The first cut drove both and3 gates with pwm on pin A and q on pin B, and the low side took both through inverters. The `edge` testbench printed the skews below.

| Corner | edge_gate_skew_rise_ns | edge_gate_skew_fall_ns |
|---|---|---|
| tt | 0.035 | 0.079 |
| ss_cold | 0.060 | 0.141 |

Run: `tclsh scripts/sim.tcl tb/edge.sp ss_cold`.

## Cause

The and3 output rises more slowly than it falls, and the turn-on is always a rising output. The inverter on the low side added to the falling-edge skew and took away from the rising one.

## Fix

Turn-on enters at pin A, at the top of the NMOS stack, and turn-off at pin C. The high side takes pwm through two inverters, one more than the low side, so both edges see the same difference. The skews became -0.002 ns and -0.007 ns at tt, 0.008 ns and 0.017 ns at ss_cold, and 0.002 ns and -0.004 ns at ff_cold.
