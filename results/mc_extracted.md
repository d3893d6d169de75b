# Mismatch runs of the whole circuit

The whole testbench (reset, trim and one PWM period) was run at ss, 1.08 V core, 3.0 V driver and -40 C with seeds 1 to 30, one ngspice thread a run, with the extracted dead-time core. The command was `tclsh scripts/batch.tcl mc 30 5 extracted`. The table gives the smallest and largest value of each figure over the samples that printed it.

| Figure | Samples | Smallest | Largest |
|---|---|---|---|
| works | 30 | 1 | 1 |
| flips | 30 | 1 | 1 |
| dead_rise_ns | 30 | 10.1847 | 10.4267 |
| dead_fall_ns | 30 | 10.2387 | 10.4419 |
| overlap_v | 30 | 7.26605E-09 | 7.6664E-09 |
| toff_ns | 30 | 2.39665 | 2.45556 |
| edge_ns | 30 | 1.08668 | 1.1059 |
| cal_cycles | 30 | 8 | 8 |
| code | 30 | 12 | 16 |
| idd_cal_ua | 30 | 102.895 | 105.653 |

Every sample ran and worked (works = 1).
