# supply: trimmed dead time drifted with the core supply

## 1 Failure

Trimmed at one end of the core supply range and run at the other, the dead time moved by about 0.8 ns. On the extracted core, copies of the `supply` deck that trimmed at 1.08 V and stepped to 1.32 V gave 10.11 to 10.91 ns at tt, 10.20 to 10.71 ns at ss_cold and 10.14 to 10.99 ns at ff_cold (quiet edge to the edges 1 us after the step), and the other direction 10.08 to 9.42 ns, 10.07 to 9.66 ns and 10.09 to 9.35 ns. The own rows ask for 9.5 to 10.5 ns.

## 2 Cause

vref is an rppd divider of the core supply, so it follows vdd, while the ramp current followed the bias reference alone. The ramp time therefore grew with vdd. The `core` testbench at a fixed code showed it on the schematic core: code 16 took 8.43 ns at 1.08 V and 9.74 ns at 1.32 V at tt (+1.31 ns), code 12 went from 10.11 to 11.64 ns at ss_cold and code 8 from 10.03 to 11.66 ns at ff_cold. The trim removes whatever the supply is at the time, so the change appears as drift when the supply moves after the trim. The edge logic and the channels, which run from the same supply, take back part of it in the whole circuit.

## 3 Attempts

A share of the ramp current that follows vdd cancels the drift. Three ways of taking it were tried in copies of the netlist before the fourth was built.

1. A resistor from vdd to the ramp node, eight rppd units of the divider strip in series (about 160 kohm, a share of about 0.44 of the ramp current), extracted core at tt. The drift fell to 0.72 ns near 10 ns, but the share does not scale with the code, so the 10 ns code moved below code 0 at 1.08 V. A fixed share uses up the trim range.
2. The same resistor with five and six units (about 100 and 120 kohm). Code 0 was already at 7.8 ns, faster than the clock's high time, and the drift was still 0.37 to 0.52 ns at 4.6 to 7.8 ns. A fixed share large enough to cancel the drift leaves almost nothing for the code to trim.
3. A share that goes through the mirror, so that it scales with the code. A resistor from the diode node vbpd (vdd less the diode's Vsg) to vss adds (vdd - Vsg) / R to the mirror current. With an ideal 120 kohm resistor and the pin current halved to 5 uA, so that the mirror current stayed near 10 uA, the `core` testbench on the schematic core gave -0.17 ns at tt (code 12), -0.34 ns at ss_cold (code 12) and -0.12 ns at ff_cold (code 8) from 1.08 to 1.32 V. The drift fell by a factor of five to ten, but the specification keeps the 10 uA reference.

## 4 Fix

The share is built as in the third attempt with the full reference. An rppd string of divider units from vbpd to vss draws about 7 uA at 1.2 V, and the diode grows from 20 to 36 unit sources, so the DAC units keep about 0.5 uA and the trimmed codes stay near the middle of the range. Sixteen dummy sites of the array became reference units. Four units (79 kohm) cancelled the drift of the ramp alone at all three corners (+0.04 ns at tt, -0.04 ns at ss_cold and -0.005 ns at ff_cold in the `core` testbench), but the whole circuit came out over-compensated at ss_cold: trimmed at 1.32 V and stepped to 1.08 V it gave 10.13 to 10.51 ns, just past the row. The fifth unit (99 kohm) shares the residual between the corners. The share reached the DAC gates only through the bias filter at first, which `supply-share-filter-lag.md` describes.

## 5 Result

In the CI run the `supply` step cases on the extracted core moved the dead time by less than 0.1 ns over the whole supply range at tt and ff_cold, against 0.7 to 0.8 ns before (datasheet, section 8.3). At ss_cold it still moves by about 0.37 ns against the supply, so the trim at 1.32 V run at 1.08 V reads 10.59 ns 1 us after the step, 0.09 ns past the row, and `supply_drift_max` stays in `signoff/pending` with that figure. Four share units gave 10.51 ns there, a difference that comes from where the trim landed in its code step (10.13 to 10.16 ns against 10.22 to 10.25 ns on the quiet edges), not from the drift.

The residual at ss_cold lies outside the ramp: the `core` testbench held the ramp delay within 0.05 ns over the range at that corner with four share units on the schematic core, and the edge logic and channels, which run from the same supply, do not. Copies of the deck on the schematic core with smaller vbp-to-vss capacitors (none and 100 fF instead of 180 fF) put the edges 1 us after the step inside the row at ss_cold, but only because the filter had not settled: fitted to the three runs, all settle near 10.7 ns after about 3 us. They were not taken. Mending the residual needs the path delays outside the trim loop to follow the supply in step, which is left for the next revision of the edge logic.
