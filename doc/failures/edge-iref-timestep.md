# edge: time step too small on iref at ff_cold

## 1 Failure

In the sign-off run of `signoff/outcal.toml` the `edge` testbench stopped at ff_cold with "Timestep too small; time = 4.0901e-07 ... trouble with node iref", near the end of the seventh PWM pulse, so every `edge` row had no value at that corner. The other corners and every other testbench ran.

## 2 Cause

The bench fed the bias reference as 10 uA with 20 Mohm and 0.5 pF. The extracted core puts the reference mirror's input behind R2 with only a few femtofarads of its own, and with 0.5 pF on the pin the solver could not find a step that kept the node within tolerance at the fast and cold corner. The same deck ran to the end with 2 pF on the pin, and, more slowly, with reltol=1e-4 (the sign-off deck of that run repeated in ngspice with each change).

## 3 Fix

The reference source of `whole`, `trim`, `edge` and `core` carries 2 pF, which stands for the pin, its pad and the bias line to the core. `core` also takes the 20 Mohm of the others instead of 100 Mohm.

## 4 Result

The repeated sign-off deck at ff_cold printed `edge_settled = 1`, `edge_min_gap_ns = 8.99`, `edge_ready_margin_ns = 2.92` and `edge_setup_skew_ns = 0.053`.
