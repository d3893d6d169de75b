# Mismatch runs of the whole circuit

The whole testbench (reset, trim and one 50 ns PWM pulse) was run at ss, 1.08 V core, 3.0 V driver and -40 C with seeds 1 to 30, one ngspice thread a run, with the extracted dead-time core. The command was `tclsh scripts/batch.tcl mc 30 4 extracted`. The table gives the smallest and largest value of each figure over the samples that printed it.

| Figure | Samples | Smallest | Largest |
|---|---|---|---|
| works | 30 | 1 | 1 |
| flips | 30 | 1 | 1 |
| dead_rise_ns | 30 | 10.1006 | 10.3321 |
| dead_fall_ns | 30 | 10.0968 | 10.351 |
| overlap_v | 30 | 4.90178E-09 | 5.63065E-09 |
| toff_ns | 30 | 2.40941 | 2.4621 |
| edge_ns | 30 | 1.08739 | 1.10676 |
| cal_cycles | 30 | 8 | 8 |
| code | 30 | 20 | 24 |
| idd_cal_ua | 30 | 96.3702 | 101.375 |

Every sample ran and worked (works = 1).
