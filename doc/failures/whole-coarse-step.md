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
