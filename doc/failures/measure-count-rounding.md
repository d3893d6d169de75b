# measure: crossing counts one short of an integer

## 1 Failure

The `whole` testbench at ff, 1.32 V, 125 C and a 3.6 V driver supply printed `works = 0` and `flips = 0`, although each output and each shifter node crossed once per PWM edge and both dead times were 10.14 ns.

## 2 Cause

`m_count` in `tb/measure.inc` counted crossings as `mean(mask) * length(mask)`. For about one vector length in seven this gives 0.9999999999999999 instead of 1, so the comparisons `eq 1` and `ge 1` failed on a circuit that switched correctly. The nominal measurement case read at 1003 and 1006 evenly spaced samples reproduces it: the old include printed `works = 0` and `flips = 0` at both lengths, and `works = 1` at 1002 and 1005.

## 3 Fix

The count is rounded to the nearest integer. The transition count of the `edge` testbench (`edge_turn_ons`) is rounded the same way.

## 4 Result

Three measurement cases read at fixed sample counts (`tests/cases/count_rounding*.sp`): the nominal timeline at 1003 samples must give `works = 1` and `flips = 1`, a high side that drops out and turns on again at 1003 samples must give `works = 0`, and a stuck shifter node at 1006 samples must give `flips = 0`. All three pass with the rounded count under `make test`. With the old include the first and the third give the wrong answer.
