# Mismatch runs of the whole circuit

The whole testbench (reset, trim and one 50 ns PWM pulse) was run at ss, 1.08 V core, 3.0 V driver and -40 C with seeds 1 to 30, one ngspice thread a run, with the extracted dead-time core. The command was `tclsh scripts/batch.tcl mc 30 4 extracted`. The table gives the smallest and largest value of each figure over the samples that printed it.

| Figure | Samples | Smallest | Largest |
|---|---|---|---|
| works | 30 | 1 | 1 |
| flips | 30 | 1 | 1 |
| dead_rise_ns | 30 | 10.1986 | 10.5084 |
| dead_fall_ns | 30 | 10.2089 | 10.4933 |
| overlap_v | 30 | 4.67955E-09 | 5.51692E-09 |
| toff_ns | 30 | 2.4186 | 2.48655 |
| edge_ns | 30 | 1.09033 | 1.10638 |
| cal_cycles | 30 | 8 | 8 |
| code | 30 | 13 | 17 |
| idd_cal_ua | 30 | 99.1923 | 105.649 |

Every sample ran and worked (works = 1).
