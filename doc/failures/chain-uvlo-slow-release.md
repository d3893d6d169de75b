# chain: clear released 20 ns late at power-up

## 1 Failure

In the first `chain` run at tt, clear was still high when the input rose at 15 ns, so the turn-on delay read 8.1 ns and `chain_clear_ok` was 0.

## 2 Cause

The first dt_uvlo took its hysteresis from a 0.3/50 um PMOS load gated by the detector's own output. Its gate capacitance loaded the sense node through the channel, and the sense device had only about 3 uA to discharge it.

## 3 Fix

The load was shortened to 0.3/5 um (about 6 uA) and the sense NMOS widened to 2.4/2 um. The hysteresis is now a second sense NMOS (1.2/2 um) switched in at its source once vdd is good, so no large gate sits on the sense node. On a 2 us ramp, clear falls at 0.92 V (tt), 0.99 V (ss, -40 C) and 0.84 V (ss, 125 C), and a step of vdd to 0.7 V raises clear within 1 to 6 ns.

## 4 Result

`tclsh scripts/sim.tcl tb/chain.sp tt` gives `chain_clear_ok = 1` and `chain_ton_ns = 1.61`.
