# supply: the supply share reached the DAC through the bias filter

## 1 Failure

With the supply share in the mirror (`supply-drift.md`) the settled drift was cancelled, but a supply step still moved the dead time by most of the old drift, and it came back only slowly. Trimmed at 1.08 V and stepped to 1.32 V at tt, a copy of the `supply` deck on the schematic core with wire loads gave 9.97 ns before the step, 10.63 ns 20 ns after it and 10.33 ns 1 us after it, against about 10.01 ns that the settled drift of the `core` testbench (+0.04 ns near 10 ns) gives.

## 2 Cause

The share moves the diode's Vsg with vdd, by about 4 % of the supply change. The DAC gates sit on vbp behind the 474 kohm filter, whose capacitor C8 ties vbp to vdd, so a supply step carries vbp with it at once and the Vsg change arrives only with the filter's time constant (1.8 us, about 3 us at ss_cold with the worst passives). Until then the ramp current keeps its old value and vref has already moved.

## 3 Fix

C9, an 11 um square MIM from vbp to vss (about 180 fF with the 50 fF of wiring, 4.5 % of C8), makes the filter a divider whose high-frequency ratio matches the DC ratio of the diode node, as the cascode rail's capacitors already do for its resistors. Copies of the same deck with 100 fF and 170 fF added from vbp to vss gave 10.30 and 10.10 ns 20 ns after the step and 10.09 and 9.96 ns 1 us after it. The drawn C9 sits beside C8 with its bottom plate on vss.

## 4 Result

In the CI run the `supply` step cases on the extracted core put the first edge, 20 ns after the step, within 0.11 ns of the edges 1 us after it at every corner (datasheet, section 8.4).
