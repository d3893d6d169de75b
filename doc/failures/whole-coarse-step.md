# whole: a coarser time step moves the trimmed code

## 1 Failure

To cut the CPU time of the `whole` testbench, its transient was run with a larger maximum step and with looser tolerances of the step control. The PWM pulse was moved to 200 and 450 ns and the run ended at 480 ns. A 1 ns maximum step kept the code at tt, ss_cold and ff_cold, but took one code less in both mismatch draws that were tried, and the dead time followed the code.

| Run, extracted core | Setting | code | dead_rise_ns | dead_fall_ns | CPU time |
|---|---|---|---|---|---|
| ss_cold, seed 1 | 100 ps, PWM at 300 ns (as before) | 15 | 10.229 | 10.267 | 283 s |
| ss_cold, seed 1 | 1 ns | 14 | 10.392 | 10.437 | 259 s |
| ss_cold, seed 2 | 100 ps, PWM at 300 ns (as before) | 13 | 10.264 | 10.275 | 301 s |
| ss_cold, seed 2 | 1 ns | 12 | 10.437 | 10.456 | 238 s |
| tt | 100 ps, PWM at 300 ns (as before) | 11 | 10.254 | 10.276 | 279 s |
| tt | 1 ns | 11 | 10.237 | 10.263 | 216 s |
| tt | 1 ns, chgtol=3e-14 | 11 | 10.223 | 10.254 | 98 s |
| tt | 1 ns, chgtol=1e-13 | 10 | 10.463 | 10.426 | 96 s |
| tt | 1 ns, reltol=3e-3 | 11 | 10.231 | 22.300 | 143 s |

Runs: `tclsh scripts/sim.tcl --core extracted tb/whole.sp CORNER` with the seed as sixth argument, the settings changed in the deck. With 1 ns, trtol=1, trtol=20 and itl4=40 gave exactly the same steps and figures as the default.

## 2 Cause

Most of the steps fall in the 2.5 ns after each clock edge, while the six delay cells of the search clock switch. Their nodes hold a few femtocoulombs, so the charge tolerance (chgtol, 1e-14 C) sets the step there, and trtol does not. A looser chgtol also loosens the small nodes of the comparator. The ramp delay of the code under trial often lies within a few tens of picoseconds of the 10 ns clock high time, so a trial that is off by that much takes the other decision. A larger maximum step shortens the ramp delay slightly (by 0.01 to 0.015 ns with 0.5 ns in the `core` testbench), which is enough to turn such a trial. With reltol=3e-3 the dead time at the PWM fall read 22.3 ns, which was not traced further.

## 3 Fix

`whole` keeps its 100 ps maximum step and the default tolerances. Its time is cut by placing the PWM pulse right after the trim, so the run ends at 480 ns instead of 600 ns. Up to the PWM rise the run is the same as before, so the code, the trim cycles and the trim current do not change.

## 4 The truncation tolerance under XSPICE

The runs above found trtol without effect because ngspice lowers trtol to 1 as soon as a deck holds an XSPICE device (the log line "Reducing trtol to 1 for xspice 'A' devices"), whatever `.option trtol` says. Only the control variable `xtrtol` sets it (`set xtrtol=N` before `tran`). The benches without the search block (`core`, `edge`, `chain`) run at ngspice's default of 7. The decks with it were run at 1, 3 and 7 on the extracted core without its shorted dummies, with the 50 ns PWM pulse, each alone on one thread.

| Deck, corner | trtol | code | dead_rise_ns | dead_fall_ns | toff_ns | CPU time |
|---|---|---|---|---|---|---|
| `whole`, tt | 1 | 13 | 10.2100 | 10.2292 | 1.9634 | 98 s |
| `whole`, tt | 3 | 13 | 10.2055 | 10.2270 | 1.9673 | 76 s |
| `whole`, tt | 7 | 13 | 10.2318 | 10.1915 | 1.9769 | 63 s |
| `whole`, ss_cold | 1 | 14 | 10.2751 | 10.3008 | 2.4186 | 106 s |
| `whole`, ss_cold | 3 | 14 | 10.2952 | 10.3110 | 2.4293 | 79 s |
| `whole`, ss_cold | 7 | 14 | 10.3182 | 10.3255 | 2.4469 | 62 s |

In `supply` at tt, trtol 7 moved the shortest and longest dead time by 0.001 to 0.007 ns in case 1 (208 s to 142 s) and by 0.003 to 0.007 ns in case 3, with the ripple shift 0.016 ns larger (378 s to 227 s). In `trim` at tt with 8 uA the code, cycles, flag and pin level did not change (82 s to 44 s). The KLU solver gave no gain on `whole` at tt (77 s against 76 s at trtol 3). A maximum step of 400 ps on top of trtol 7 in `supply` gave wrong figures: a longest dead time of 35.3 ns in case 1 and failed measures in case 3.

Every bench now runs at trtol 7: `supply` and `trim`, whose rows lie 0.6 ns or more from their limits, and `whole`, where trtol 7 moved the dead times by up to 0.04 ns against limits 1.1 ns or more away and cut the run by a third, which the CI budget needed. With it the 40 tied-off switches of the reference units were left out too, which moved no figure of `whole` at tt by more than 0.0003 ns. The model's own whole-circuit run reads the same deck, so it compares the model, fitted from benches that run at trtol 7, with a transistor run at the same tolerance. No bench changes its maximum step.

## 5 The timeline and the step control, again

With the power-up bench and the drift cases the CI run outgrew its CPU budget, and the settings below were tried on `whole` at tt on the extracted core without its shorted dummies, five runs at a time on an 8-core machine (CPU time of each run; the machine's speed drifted by up to a third over the day, so the times compare within this table only).

| Setting | code | dead_rise_ns | dead_fall_ns | toff_ns | CPU time |
|---|---|---|---|---|---|
| as before: reset released at 20 ns, PWM 200 to 250 ns, end at 280 ns | 15 | 10.1681 | 10.1639 | 1.97693 | 77.1 s |
| reset released at 0.5 ns, PWM 180 to 230 ns, end at 260 ns | 15 | 10.1682 | 10.1649 | 1.97693 | 72.8 s |
| the same with a 35 ns pulse, end at 245 ns | 15 | 10.1682 | 10.1903 | 1.97838 | 69.4 s |
| the same with PWM 170 to 205 ns, end at 235 ns | 15 | 10.1764 | 10.1886 | 1.98005 | 71.4 s |
| reset at 20 ns, trapezoidal integration | 16 | 9.96947 | 9.99088 | 1.99513 | 65.2 s |

The earlier release keeps every figure within 0.001 ns, and the trim current (idd_cal_ua) moves from 118.64 to 118.93 uA, because its window now starts from the operating point rather than 20 ns after it. The operating point is the settled reset state, so nothing happens in those 20 ns. A pulse shorter than 50 ns moves the dead time at the PWM fall by 0.025 ns, as the bias has not yet recovered from the ramp of the rising edge, so the 50 ns pulse stays; the run now ends 20 ns after its fall instead of 30, some 6 ns after the low side has risen at ss_cold, which leaves every point before it as it was.

On the earlier release the following were tried at several corners and not taken. A 200 ps maximum step moved the dead times by 0.03 to 0.08 ns at tt, ss_hot and ff_cold with the same code, turned the code at ss_cold from 22 to 21, and saved 7 to 22 % of the time. chgtol=3e-14 moved the dead time at the PWM fall at ff_cold from 10.0718 to 10.0032 ns and saved no time that the runs could show. Windows without the 100 ps limit from 7 ns after done to 1 ns before the PWM rise and between the PWM edges (as `tb/tran_idle.inc` runs them) moved the dead time at the fall at ff_cold by 0.007 ns and saved 3 %, because the 50 MHz clock keeps cutting the step every 10 ns; they were not taken either. The `whole` deck therefore keeps its step control, and `trim`, `supply` and `powerup` take the same earlier release.
