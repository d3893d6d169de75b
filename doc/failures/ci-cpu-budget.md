# CI: the run takes more CPU time than its budget

## 1 Failure

The budget of a CI run is 120 CPU-minutes. With the power-up bench and the drift cases of the supply bench, the CI run of the revision with the start-up, drift and centred-trim mends took 145.5 CPU-minutes (23.7 minutes of wall time on 8 cores), and the run of this revision took 155.5 CPU-minutes (27.0 minutes), after 148.6 CPU-minutes (25.6 minutes) for the same benches an hour earlier.

## 2 Cause

Almost all of the time goes to transistor transients of the whole circuit, about 670 MOS with the extracted core, of which the kit's PSP model takes about 60 % of the CPU. A run costs its simulated time over the 100 ps step limit times the cost of a step, and that limit holds the figures: a 200 ps limit moved the dead times by 0.03 to 0.08 ns at the same code and turned a code at ss_cold (`whole-coarse-step.md`). The limits of the specification fix 38 whole-circuit runs (four corners, 30 mismatch draws and the 2.7 V driver at four corners), and the model's agreement row adds four more, so about 62 of the minutes of this run are whole-circuit runs that cannot be left out. The own benches that guard the design (`supply`, `edge`, `trim`, `powerup`, `core` and the short ones) took about 75 minutes, the model's block runs about 12, and the flow, the logic, the tests and the layout about 6.

The machine's speed also moves from run to run. The `core` testbench of the core's sign-off, the same deck on the same extracted core, took 51 to 54 s a corner in the CI run of the previous revision and 67 to 90 s in this one.

## 3 Attempts

1. Before this revision: the tied-off dummies of the array left out of the simulated copy of the extraction (LVS drops them too), `whole` ended after one 50 ns PWM pulse, ngspice's default truncation error in the decks with the search block, and the idle stretch of the supply step cases run without the step limit. The CI run of the mended core still took 145.5 CPU-minutes.
2. This revision: reset released at 0.5 ns instead of 20 ns in `whole`, `trim` and `supply`, with every later event 20 ns earlier (figures within 0.001 ns in `whole` at tt), `whole` ending 20 ns after the PWM fall and `trim` 17 ns after done, the power-up ramp paced by breakpoints every 2 ns instead of the 100 ps limit (figures unchanged to four digits, run 45 % shorter), the two long 1 MHz stretches of the supply ripple case without the step limit (17 % shorter), PWM pulses 40 ns apart instead of 45 ns in `edge`, and the core's rows run in `signoff/outcal.toml` at ss_hot only, since `signoff/dtcore.toml` holds them at the other three corners on the same core and bench. Measured against the `core` testbench, these cut the CPU time by about 30 %, but the machine ran about 1.5 times slower, so the run took 155.5 CPU-minutes.
3. Settings that cut more but moved the figures, tried on this revision and not taken: a 200 ps step limit, chgtol=3e-14, trapezoidal integration, a PWM pulse shorter than 50 ns, windows without the step limit in `whole` and between close edges in `supply`, and 35 ns between the `edge` pulses, which left the low side off before a pulse at ss_hot (`whole-coarse-step.md`, `supply-idle-windows.md`).

## 4 State

The budget stays unmet in `signoff/pending` with the figure of this run. A further cut needs fewer devices or fewer runs: one switch pair a DAC bit instead of one a unit would take about 80 of the 250 MOS of the simulated core, and the second dead-time range can be trimmed and switched inside the same whole-circuit runs instead of a second set of them.
