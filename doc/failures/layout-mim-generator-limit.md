# layout: MIM generator stops at 30 um a side

## 1 Failure

The vbp filter capacitor (C8 of `dt_mirror`, 50 um square) and the vbc capacitor to vdd (C1 of `dt_mirror`, 32.55 um square) came out of the layout script 30 um square. Magic's generator for cap_cmim clips w and l to its own limit of 30 um and only prints a warning, so the drawing went on. The kit's KLayout deck then reported M4.d and M5.d at the via pads that were placed for the larger plates, which no longer lay on any plate.

## 2 Fix

The layout script raises the generator's limit to 75 um a side (`wmax` and `lmax`), which is the kit's own limit of 5625 um2 per MIM (MIM.g). Every MIM is drawn as one device of the schematic's size.

## 3 Result

`make layout lvs` reports no violation of the kit's deck or of the project's own rules, and the extraction holds C8 at 50 um and C1 at 32.55 um, so the layout matches the schematic.
