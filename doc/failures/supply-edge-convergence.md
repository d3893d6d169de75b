# supply and edge: the solver stalls on the simulated copy of the core

## 1 Failure

Once the benches simulated the copy of the extracted core without its shorted dummies, `supply` stopped before the transient at ss_cold in all three cases. Dynamic and true gmin stepping, source stepping and the transient operating point failed (`tclsh scripts/sim.tcl --core extracted --param case=1 tb/supply.sp ss_cold`). The same deck on the full extraction converged, and so did `whole` at ss_cold on the copy.

## 2 Cause

The bench holds the core supply at 1.2 V at every corner, so ss_cold runs the slow process at -40 C and 1.2 V, a point that no other bench holds. At -40 C the stack nodes inside the edge logic's latches and gates carry only femtoamperes of leakage, and the 1 Tohm shunt of every node sets them. The operating point found with 100 Gohm shunts was compared with that of the full extraction with 1 Tohm. Every node of the core agreed within 0.3 mV, and the nodes that differed by 4 to 185 mV were all such stack nodes of the edge logic (`xedge.xreadyb.net1`, `xedge.xdecs.n1`, `xedge.xqs.n2` and their like). Leaving out the 230 shorted dummies changes no node of the circuit, only the order in which the solver meets the equations, and that was enough to tip this badly conditioned point.

More gmin and source steps, `itl1=1000`, `gmin=1e-11`, `reltol=1e-4`, `abstol=1e-13`, a 300 Gohm shunt and a starting guess for every bias node of the core (vbp, the diode node, the mirror's x node, the cascode and the pin) did not converge.

## 3 Fix

`tb/supply.sp` sets `rshunt=1e11`, 100 Gohm from every node (10 pA at 1 V). That is still far below any current of the circuit, whose smallest branch carries 0.5 uA, and all three cases then solve at tt and ss_cold.

## 4 The same in `edge`

The `edge` testbench, which shunted every node with 1 Tohm for its own stall at ff_cold (`doc/failures/edge-iref-timestep.md`), stopped at ff_cold with "Timestep too small; time = 1.30911e-06 ... trouble with node xedge.xbclk.net1" in the CI run after the switch pairs of the reference units were tied to vdd as well. The sign-off deck of that run, repeated in ngspice, stopped at the same instant. With `gmin=1e-11` it stopped earlier, at 0.74 us. With `rshunt=1e11` it ran to the end (edge_settled 1, edge_ready_margin_ns 2.967, edge_setup_skew_ns 0.041, 269 s), and so did `reltol=5e-4` at 320 s. `tb/edge.sp` now shunts with 100 Gohm as `supply` does.
