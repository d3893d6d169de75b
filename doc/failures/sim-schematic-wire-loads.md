# sim: schematic core trimmed far from the drawn core

## 1 Failure

`make sim CORNER=tt` simulated the schematic core, which trimmed to code 1 at tt while the extracted core trimmed to 11. The ramp capacitor had been resized once the drawn core added its wiring to the ramp, so the schematic, with no wiring at all, had almost no code left at the fast corners or with a high bias reference.

## 2 Cause

A drawn block's schematic carries no wire load, because LVS would see every added element. The ramp alone has about 100 fF of wiring and switch-line coupling in the extraction, a quarter of its capacitance, and vbp, vbc and the switch lines carry more.

## 3 Fix

The wire loads are kept apart from the schematic. `scripts/loads.tcl table` writes the committed table `design/dtcore_loads.txt` from the capacitance-only extraction of `make lvs` (every named net of 1 fF and more, to vss, to vdd and to other nets), with the checksum of the layout script that it came from. `make netlist` then writes `build/netlist/dtcore_loaded.spice`, the schematic core with those loads, which LVS never reads. `scripts/sim.tcl` simulates the extracted core where `build/extracted/dtcore.spice` is newer than `layout/dtcore.tcl` and the loaded schematic core otherwise, and prints which one it ran. After a change of the layout, `make loads` rewrites the table.

## 4 Result

The trimmed codes below come from the `trim` testbench (`tclsh scripts/sim.tcl tb/trim.sp CORNER`, with `--core schematic` for the loaded schematic), with the table written from the extraction of the redrawn core.

| Corner | Extracted core | Schematic core with wire loads |
|---|---|---|
| tt | 13 | 13 |
| ff_cold | 12 | 14 |
