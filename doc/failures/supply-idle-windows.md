# supply: a step-limit window over an edge moved its dead time

## 1 Failure

To cut the CI time of the `supply` testbench, more of its quiet stretches were run without the 100 ps step limit: windows from 25 ns after each PWM edge (7 ns after done after a trim) to 1 ns before the next edge, step or reset. In the ripple case at tt the window from 205 to 279 ns held the quiet PWM fall at 230 ns, which was left out of the list of edges, and that edge read 10.00 ns against 10.16 ns. With that window split around the edge, the short windows between edges 50 to 80 ns apart still moved the next edge: at ss_cold in case 1 the fall 1 us after the step read 10.6018 ns, against 10.5932 ns from the same run with only the long window after the step.

Runs: `tclsh scripts/sim.tcl --core extracted --param case=N tb/supply.sp CORNER`, extracted core, with the windows of each try in the deck.

## 2 Cause

Inside a window the step grows up to a fiftieth of the run, so an edge taken there has its ramp and comparator integrated at steps of nanoseconds. A window that ends shortly after an edge has settled lets the bias finish its recovery at coarse steps too, and what that leaves on vbp reaches the next edge.

## 3 Fix

`tb/tran_idle.inc` runs the windows and ends the run with an error when pwm moves by more than half its swing inside a window or when the windows are out of order, so an edge can no longer fall into one unseen. The `supply` deck takes a window only where the next edge comes 250 ns or more after the one before, from 50 ns after it to 10 ns before the next: the stretch after the step in cases 1 and 2, as before, and the two 1 MHz stretches of case 3, which cut the ripple run at tt from 366 s to 302 s of CPU (the same deck with and without those two windows, run side by side). Against the CI run of the previous revision, every edge checked so far (tt case 1 and 3, ss_cold case 1 and 3) moved by 0.011 ns or less; the timeline, now 20 ns earlier with reset released at 0.5 ns, moved the edges by as much without any new window (the 1 MHz peak edge of case 3 at tt, 10.1093 ns against 10.1201 ns, has no window before it).
