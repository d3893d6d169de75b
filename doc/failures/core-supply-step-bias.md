# core: dead time disturbed by a core supply step

## 1 Failure

With the core supply ramped 5 % lower in 30 ns, ending 20 ns before a PWM edge, the dead time at that edge was 10.98 ns at tt and 11.11 ns at ss_cold, against 10.25 and 10.29 ns settled (`whole` on the extracted core with a stepped supply). A 10 % step gave 11.9 ns, outside the 8.5 to 11.5 ns window. A 3 % ripple at 3.3 MHz through trim and PWM moved the trimmed code by two.

## 2 Cause

The bias rails of the core settled at different rates after a supply step. The largest part came from the bias reference pin. The pin sits at the diode node of the mirror minus the drop of its rppd string, so it must follow vdd, and its 2 pF took C dV/dt from the reference branch. The diode node, which was also the rail vbp of the DAC units and the comparator tail, moved by about 10 mV in vdd - vbp and relaxed over a few hundred nanoseconds. The rest came from vref (vdd / 4, rppd divider with about 1 pF of MIM to vss only, about 50 ns) and from vbc (vdd / 6, rppd divider with about 9 pF of MIM to vss only), which lagged vdd.

A run of the core alone (schematic, code 11, tt, a start every 25 ns, vdd ramped from 1.2 V to 1.14 V in 30 ns) showed the effect. The ramp delay was 11.66 ns before the step, 12.53 ns 15 ns after it and 11.18 ns settled.

## 3 Fix

The mirror's diode node (vbpd) now carries only the 20 reference gates and the cascode string. The rail vbp is fed from it through 24 rppd units of the divider strip in series (474 kohm) with a 3.8 pF MIM from vbp to vdd, so the disturbance of the diode node reaches vbp filtered by 1.8 us. vbc and vref are compensated dividers, with C to vdd times R_top equal to C to vss times R_bottom, so they follow vdd at every frequency. Every MIM has its bottom plate on its supply. The same run of the core alone gave 11.53 ns before the step, 11.16 ns 15 ns after it and 11.09 ns 2.5 us after it, with no overshoot.

An `.ac` run of the schematic core from vdd gave the deviation from the DC ratio between 10 kHz and 50 MHz listed below. The loaded schematic carries the wire loads of the previous extraction.

| Rail | Schematic | Loaded schematic | Before the fix |
|---|---|---|---|
| vdd - vbp, fraction of the vdd change | 1.8 % | 3.1 % | 22.6 % |
| vbc, relative to vdd / 6 | 1.2 % | 0.04 % | 99.6 % |
| vref, relative to vdd / 4 | 1.7 % | 0.7 % | 101.6 % |

The vbp figure is the capacitance from vbp to vss (wiring, gate overlap) against the 3.8 pF of the filter MIM, so the route of vbp must stay clear of vss. The settled drift of the dead time with the supply (0.055 ns per % of vdd) remains, because vref follows vdd while the DAC current does not.

Shortening R1 from 48 um to 16 um raised the pin from 0.11 V to 0.32 V at ss, -40 C, 1.08 V, 12 uA with wcs resistors. The reference cascode M2 grew from 6 um to 64 um wide, which keeps the reference sources in saturation at ff, 125 C, 1.32 V, 8 uA with bcs resistors.

## 4 Result

The `supply` testbench ran on the schematic core with the wire loads of the previous extraction (`tclsh scripts/sim.tcl --core schematic --param case=N tb/supply.sp CORNER`). Each case trims at 1.2 V and takes one quiet rise and fall first. Case 1 steps the core supply to 1.08 V in 10 ns and case 2 to 1.32 V, with edges 20 ns, 100 ns, 950 ns and 1 us after the step. Case 3 trims again under 60 mV peak to peak at 5 MHz and then at 1 MHz, with edges at the peak, the zero crossing and the trough of each. The results are listed below.

| Case | Corner | Quiet dead time | Dead time after the step or under ripple | Largest shift | Trimmed code |
|---|---|---|---|---|---|
| 1, step to 1.08 V | tt | 10.17 ns | 9.83 to 9.92 ns | 0.34 ns | 13 |
| 1, step to 1.08 V | ss_cold | 10.38 ns | 10.19 to 10.28 ns | 0.20 ns | 15 |
| 2, step to 1.32 V | tt | 10.17 ns | 10.50 to 10.57 ns | 0.39 ns | 13 |
| 2, step to 1.32 V | ss_cold | 10.38 ns | 10.64 to 10.70 ns | 0.30 ns | 15 |
| 3, ripple at 5 and 1 MHz | tt | 10.17 ns | 10.08 to 10.26 ns | 0.09 ns | 13 |
| 3, ripple at 5 and 1 MHz | ss_cold | 10.38 ns | 10.32 to 10.45 ns | 0.07 ns | 15 |

The dead time now moves straight to its settled value after a step and stays within 0.07 ns of it from 20 ns to 1 us after the step. The last trim under ripple ends at the quiet code. The quiet dead time in the table is that of the first rise, and each shift is taken against the quiet edge of the same direction.
