# chain: both shifter nodes low after every input edge

## 1 Failure

With a plain set-dominant NAND latch between dt_shift and dt_driver, the turn-off delay of the channel was 0.8 ns longer than the turn-on delay, against the 0.4 ns limit on the difference. The results of that run are listed below.

| Corner | Turn-on | Turn-off | Difference |
|---|---|---|---|
| tt | 1.47 ns | 2.29 ns | -0.82 ns |
| ss_cold (1.08 V, -40 C, 3.0 V) | 1.84 ns | 2.66 ns | -0.81 ns |

The run used the `chain` testbench circuit with the NAND latch in place of dt_hvlatch, as a scratch deck that is not kept in the project.

## 2 Cause

The cross-coupled shifter rests with one node low. On an input edge its NMOS pulls the other node low first, and the resting node stays low until its weak PMOS (0.5/1 um) raises it. Set and reset are therefore both asserted for 0.6 to 1.5 ns on both edges (`chain_both_low_ns`), and a level-sensitive latch with either input dominant waits for the PMOS on one of the two edges.

## 3 Fix

dt_hvlatch accepts set only while a delayed copy of its state is low and reset only while it is high. The copy comes from three long-L sg13_hv inverters, so the node that falls first decides and the stale low level is ignored. The copy changes at least 0.45 ns after the stale node has risen to 90 % of vddh at every corner (`chain_hold_margin_ns`, measured conservatively at the 90 % and 10 % points of the copy).

## 4 Result

`tclsh scripts/sim.tcl tb/chain.sp CORNER` gives the figures below for the channel as built.

| Corner | chain_skew_ns | chain_both_low_ns | chain_hold_margin_ns |
|---|---|---|---|
| tt | -0.017 | 0.90 | 0.86 |
| ss_cold | 0.066 | 1.03 | 0.69 |
| ss_cold, vddh 3.6 V | 0.015 | 1.01 | 0.46 |
| ss_hot | -0.035 | 1.47 | 1.39 |
| ff_cold | -0.014 | 0.60 | 0.55 |

Note that an input pulse shorter than the copy delay is stretched to it. A 0.3 ns pulse at tt turned the output off 4.8 ns after the input fell instead of 1.6 ns, and a 1 ns pulse at ss_hot 7.5 ns after it instead of 2.7 ns.
