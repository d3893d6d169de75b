# chain: shifter nodes below ground on every input edge

## 1 Failure

Each shifter node swung below ground when its sg13_hv pull-down turned off. The lowest level of either node (`chain_lowest_v` of the `chain` testbench) is listed below for the first cut.

| Corner | Lowest shifter node |
|---|---|
| tt | -0.67 V |
| ss_hot | -0.61 V |
| ss_cold | -0.71 V |
| ff_cold | -0.69 V |

At these levels the drain junction of the 6 um NMOS is forward biased and injects charge into the substrate next to the core on every PWM edge.

## 2 Cause

The pull-downs were driven by hard edges, `set` directly from the input buffer and `reset` from a 1 um inverter. As the gate fell, its gate-drain overlap coupled the low node further down before the other side's PMOS started to raise it.

## 3 Fix

Each HV NMOS gate is now driven by an inverter with a strong pull-up (2 um PMOS) and a weak pull-down (0.15/1.5 um NMOS), so the NMOS turns on as fast as before and turns off over about 0.5 ns, while the node is already being raised. Two balanced inverters lead to the `set` side and three to the `reset` side, so turn-on and turn-off keep the one-stage offset that the channel skew was tuned with. Pull-down lengths of 1 um and 2 um were tried as well: 1 um left -0.45 V at ss_cold and 2 um cut the hold margin of the HV latch to 0.15 ns at ff_cold.

## 4 Result

`tclsh scripts/sim.tcl tb/chain.sp CORNER` on the channel as built gives the figures below. The lowest level is now a row of the project's own, `chain_lowest` (at least -0.3 V).

| Corner | chain_lowest_v | chain_skew_ns | chain_hold_margin_ns | chain_toff_ns |
|---|---|---|---|---|
| tt | -0.11 | -0.009 | 0.77 | 1.68 |
| ss_hot | -0.13 | -0.023 | 1.30 | 2.76 |
| ss_cold | -0.26 | 0.067 | 0.81 | 1.99 |
| ff_cold | -0.09 | -0.008 | 0.41 | 1.12 |
| ss_cold, vddh 3.6 V | -0.39 | 0.022 | 0.56 | |

The crossing at ss_cold with a 3.6 V driver supply stays at -0.39 V. At -40 C a junction at 0.39 V forward bias conducts far less than at the hot corner, where the node stays above -0.14 V.
