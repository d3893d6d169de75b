# Mismatch runs of the whole circuit

The whole testbench (reset, trim and one PWM period) was run at ss, 1.08 V core, 3.0 V driver and -40 C with seeds 1 to 2, one ngspice thread a run, with the schematic dead-time core. The command was `tclsh scripts/batch.tcl mc 2 2 schematic`. The table gives the smallest and largest value of each figure over the samples that printed it.

| Figure | Samples | Smallest | Largest |
|---|---|---|---|
| works | 2 | 1 | 1 |
| flips | 2 | 1 | 1 |
| dead_rise_ns | 2 | 10.314 | 10.3619 |
| dead_fall_ns | 2 | 10.3612 | 10.4097 |
| overlap_v | 2 | 7.33282E-09 | 7.4299E-09 |
| toff_ns | 2 | 2.41337 | 2.41389 |
| edge_ns | 2 | 1.08742 | 1.09689 |
| cal_cycles | 2 | 8 | 8 |
| code | 2 | 12 | 13 |
| idd_cal_ua | 2 | 99.0262 | 99.7711 |

Every sample ran and worked (works = 1).
