# supply: trimmed dead time drifts with the core supply

## 1 Failure

Trimmed at one end of the core supply range and run at the other, the dead time moves by about 0.7 ns at tt, so it leaves the 9.5 to 10.5 ns window of the drift rows (cases 4 and 5 of `supply`). Trimmed at 1.08 V and run at 1.32 V it rises, trimmed at 1.32 V and run at 1.08 V it falls. Section 4 gives the figures of the revision.

## 2 Cause

vref is an rppd divider of the core supply, so it follows vdd, while the ramp current follows the bias reference and hardly moves with vdd. The ramp time therefore grows with vdd, and the drift scales with it. The `core` testbench at a fixed code shows it on the schematic core at tt: code 16 takes 8.43 ns at 1.08 V and 9.74 ns at 1.32 V (+1.31 ns), and the comparator's share falls from 1.70 to 1.62 ns. At ss_cold code 12 goes from 10.11 to 11.64 ns, at ff_cold code 8 from 10.03 to 11.66 ns. The trim removes whatever the supply is at the time, so half of that change appears as drift when the supply moves by the full range after the trim.

## 3 Attempts

A share of the ramp current that follows vdd cancels the drift. Three ways of taking it were tried in copies of the netlist, none of them committed.

1. A resistor from vdd to the ramp node, eight rppd units of the divider strip in series (about 160 kohm, a share of about 0.44 of the ramp current), extracted core at tt. The drift fell to 0.72 ns at about 10 ns, but the share does not scale with the code, so the 10 ns code moved below code 0 at 1.08 V: the fixed share used up the trim range.
2. The same resistor with five and six units (about 100 and 120 kohm). Code 0 was already at 7.8 ns, faster than the clock's high time, and the drift was still 0.37 to 0.52 ns at 4.6 to 7.8 ns. A fixed share large enough to cancel the drift (about 0.9 of the ramp current) leaves almost nothing for the code to trim, so this way is out of reach with 5 bits.
3. A share that goes through the mirror, so that it scales with the code: a resistor from the mirror's diode node (vbpd, at vdd less the diode's Vsg) to vss adds (vdd - Vsg)/R to the mirror current, which follows vdd, and cancels the drift when Vsg/R equals the pin current. With an ideal 120 kohm resistor and the pin current halved to 5 uA, so that the mirror current stayed near 10 uA and the codes where they were, the `core` testbench on the schematic core gave, from 1.08 to 1.32 V:

| Corner | Code | 1.08 V | 1.32 V | Drift | Drift without the share |
|---|---|---|---|---|---|
| tt | 12 | 9.79 ns | 9.61 ns | -0.17 ns | +1.3 ns (code 16) |
| ss_cold | 12 | 10.90 ns | 10.55 ns | -0.34 ns | +1.54 ns |
| ff_cold | 8 | 10.00 ns | 9.88 ns | -0.12 ns | +1.63 ns |

The drift drops by a factor of five to ten and changes sign, so a resistor near 150 kohm would centre it. The specification keeps the 10 uA reference, though, so at 10 uA the share resistor is about 55 kohm and the mirror current about 21 uA. The DAC units would then run at twice their current and the 10 ns code would fall below code 0, unless the mirror's diode grows from 20 to 40 unit devices. That needs 20 more units in the drawn array and a redrawn bias corner, and the share must be an rppd string sized at tt and checked at the passives' extremes (section 6 of the design review, P4). It is the plan for the mend, and it is not built in this revision.

## 4 Result

The drift rows `supply_drift_min` and `supply_drift_max` stay in `signoff/pending` with the figures of the revision below, from `supply` cases 4 and 5 on the extracted core.
