# Block benches at the crossings of the ranges

Each block's shortest testbench was run once at every crossing below, one ngspice thread a run, with the extracted dead-time core where the bench holds it. The command was `tclsh scripts/batch.tcl crossings 3 extracted`. A figure outside its row is marked MISS, and a run that failed or printed no figure is marked FAILED.

| Crossing | Process | vdd | Temperature | vddh | Passives |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 1.08 V | -40 C | 3.6 V | of the process |
| ff_hot_1v08 | ff | 1.08 V | 125 C | 3.3 V | of the process |
| ff_hot_high | ff | 1.32 V | 125 C | 3.6 V | of the process |
| sf_cold | sf | 1.20 V | -40 C | 3.3 V | of the process |
| sf_hot | sf | 1.20 V | 125 C | 3.3 V | of the process |
| fs_cold | fs | 1.20 V | -40 C | 3.3 V | of the process |
| fs_hot | fs | 1.20 V | 125 C | 3.3 V | of the process |
| ss_best_passive | ss | 1.08 V | 27 C | 3.0 V | --res bcs --cap bcs |
| ff_worst_passive | ff | 1.32 V | 27 C | 3.6 V | --res wcs --cap wcs |

The figures of every crossing are listed below.

| Crossing | Bench | Figure | Value | Row | Verdict |
|---|---|---|---|---|---|
| ss_cold_3v6 | core | monotonic | 1 | min 1 | met |
| ss_cold_3v6 | core | code_10ns | 9.66404 | min 2 max 29 | met |
| ss_cold_3v6 | chain | chain_flip | 1 | min 1 | met |
| ss_cold_3v6 | chain | chain_skew_ns | 0.02154 | min -0.4 max 0.4 | met |
| ss_cold_3v6 | chain | chain_lowest_v | -0.393753 | min -0.3 | MISS |
| ss_cold_3v6 | startup | startup_ok | 1 | min 1 | met |
| ss_cold_3v6 | edge | edge_settled | 1 | min 1 | met |
| ss_cold_3v6 | edge | edge_overlap | 0 | max 0 | met |
| ss_cold_3v6 | edge | edge_start_skew_ns | 0.03996 | min -0.2 max 0.2 | met |
| ss_cold_3v6 | edge | edge_ready_margin_ns | 4.902 | min 0.5 | met |
| ss_cold_3v6 | edge | edge_setup_skew_ns | 0.13295 | min -0.2 max 0.2 | met |
| ss_cold_3v6 | trim | trim_code | 13 | min 2 max 29 | met |
| ss_cold_3v6 | trim | trim_cycles | 8 | max 64 | met |
| ff_hot_1v08 | core | monotonic | 1 | min 1 | met |
| ff_hot_1v08 | core | code_10ns | 2.8226 | min 2 max 29 | met |
| ff_hot_1v08 | chain | chain_flip | 1 | min 1 | met |
| ff_hot_1v08 | chain | chain_skew_ns | -0.06532 | min -0.4 max 0.4 | met |
| ff_hot_1v08 | chain | chain_lowest_v | -0.139269 | min -0.3 | met |
| ff_hot_1v08 | startup | startup_ok | 1 | min 1 | met |
| ff_hot_1v08 | edge | edge_settled | 1 | min 1 | met |
| ff_hot_1v08 | edge | edge_overlap | 0 | max 0 | met |
| ff_hot_1v08 | edge | edge_start_skew_ns | 0.02339 | min -0.2 max 0.2 | met |
| ff_hot_1v08 | edge | edge_ready_margin_ns | 3.722 | min 0.5 | met |
| ff_hot_1v08 | edge | edge_setup_skew_ns | 0.06449 | min -0.2 max 0.2 | met |
| ff_hot_1v08 | trim | trim_code | 4 | min 2 max 29 | met |
| ff_hot_1v08 | trim | trim_cycles | 8 | max 64 | met |
| ff_hot_high | core | monotonic | 1 | min 1 | met |
| ff_hot_high | core | code_10ns | 9.74618 | min 2 max 29 | met |
| ff_hot_high | chain | chain_flip | 1 | min 1 | met |
| ff_hot_high | chain | chain_skew_ns | -0.05687 | min -0.4 max 0.4 | met |
| ff_hot_high | chain | chain_lowest_v | -0.0905861 | min -0.3 | met |
| ff_hot_high | startup | startup_ok | 1 | min 1 | met |
| ff_hot_high | edge | edge_settled | 1 | min 1 | met |
| ff_hot_high | edge | edge_overlap | 0 | max 0 | met |
| ff_hot_high | edge | edge_start_skew_ns | 0.02182 | min -0.2 max 0.2 | met |
| ff_hot_high | edge | edge_ready_margin_ns | 3.114 | min 0.5 | met |
| ff_hot_high | edge | edge_setup_skew_ns | 0.04637 | min -0.2 max 0.2 | met |
| ff_hot_high | trim | trim_code | 11 | min 2 max 29 | met |
| ff_hot_high | trim | trim_cycles | 8 | max 64 | met |
| sf_cold | core | monotonic | 1 | min 1 | met |
| sf_cold | core | code_10ns | 9.83033 | min 2 max 29 | met |
| sf_cold | chain | chain_flip | 1 | min 1 | met |
| sf_cold | chain | chain_skew_ns | -0.03126 | min -0.4 max 0.4 | met |
| sf_cold | chain | chain_lowest_v | -0.123408 | min -0.3 | met |
| sf_cold | startup | startup_ok | 1 | min 1 | met |
| sf_cold | edge | edge_settled | 1 | min 1 | met |
| sf_cold | edge | edge_overlap | 0 | max 0 | met |
| sf_cold | edge | edge_start_skew_ns | 0.0332 | min -0.2 max 0.2 | met |
| sf_cold | edge | edge_ready_margin_ns | 3.671 | min 0.5 | met |
| sf_cold | edge | edge_setup_skew_ns | 0.06301 | min -0.2 max 0.2 | met |
| sf_cold | trim | trim_code | 11 | min 2 max 29 | met |
| sf_cold | trim | trim_cycles | 8 | max 64 | met |
| sf_hot | core | monotonic | 1 | min 1 | met |
| sf_hot | core | code_10ns | 9.9989 | min 2 max 29 | met |
| sf_hot | chain | chain_flip | 1 | min 1 | met |
| sf_hot | chain | chain_skew_ns | -0.10678 | min -0.4 max 0.4 | met |
| sf_hot | chain | chain_lowest_v | -0.104755 | min -0.3 | met |
| sf_hot | startup | startup_ok | 1 | min 1 | met |
| sf_hot | edge | edge_settled | 1 | min 1 | met |
| sf_hot | edge | edge_overlap | 0 | max 0 | met |
| sf_hot | edge | edge_start_skew_ns | 0.03373 | min -0.2 max 0.2 | met |
| sf_hot | edge | edge_ready_margin_ns | 3.768 | min 0.5 | met |
| sf_hot | edge | edge_setup_skew_ns | 0.0751 | min -0.2 max 0.2 | met |
| sf_hot | trim | trim_code | 12 | min 2 max 29 | met |
| sf_hot | trim | trim_cycles | 8 | max 64 | met |
| fs_cold | core | monotonic | 1 | min 1 | met |
| fs_cold | core | code_10ns | 9.54431 | min 2 max 29 | met |
| fs_cold | chain | chain_flip | 1 | min 1 | met |
| fs_cold | chain | chain_skew_ns | 0.0604 | min -0.4 max 0.4 | met |
| fs_cold | chain | chain_lowest_v | -0.105345 | min -0.3 | met |
| fs_cold | startup | startup_ok | 1 | min 1 | met |
| fs_cold | edge | edge_settled | 1 | min 1 | met |
| fs_cold | edge | edge_overlap | 0 | max 0 | met |
| fs_cold | edge | edge_start_skew_ns | 0.02184 | min -0.2 max 0.2 | met |
| fs_cold | edge | edge_ready_margin_ns | 3.599 | min 0.5 | met |
| fs_cold | edge | edge_setup_skew_ns | 0.06458 | min -0.2 max 0.2 | met |
| fs_cold | trim | trim_code | 11 | min 2 max 29 | met |
| fs_cold | trim | trim_cycles | 8 | max 64 | met |
| fs_hot | core | monotonic | 1 | min 1 | met |
| fs_hot | core | code_10ns | 9.74398 | min 2 max 29 | met |
| fs_hot | chain | chain_flip | 1 | min 1 | met |
| fs_hot | chain | chain_skew_ns | 0.00813 | min -0.4 max 0.4 | met |
| fs_hot | chain | chain_lowest_v | -0.0952099 | min -0.3 | met |
| fs_hot | startup | startup_ok | 1 | min 1 | met |
| fs_hot | edge | edge_settled | 1 | min 1 | met |
| fs_hot | edge | edge_overlap | 0 | max 0 | met |
| fs_hot | edge | edge_start_skew_ns | 0.01835 | min -0.2 max 0.2 | met |
| fs_hot | edge | edge_ready_margin_ns | 3.79 | min 0.5 | met |
| fs_hot | edge | edge_setup_skew_ns | 0.08994 | min -0.2 max 0.2 | met |
| fs_hot | trim | trim_code | 12 | min 2 max 29 | met |
| fs_hot | trim | trim_cycles | 8 | max 64 | met |
| ss_best_passive | core | monotonic | 1 | min 1 | met |
| ss_best_passive | core | code_10ns | 3.81605 | min 2 max 29 | met |
| ss_best_passive | chain | chain_flip | 1 | min 1 | met |
| ss_best_passive | chain | chain_skew_ns | 0.02461 | min -0.4 max 0.4 | met |
| ss_best_passive | chain | chain_lowest_v | -0.200883 | min -0.3 | met |
| ss_best_passive | startup | startup_ok | 1 | min 1 | met |
| ss_best_passive | edge | edge_settled | 1 | min 1 | met |
| ss_best_passive | edge | edge_overlap | 0 | max 0 | met |
| ss_best_passive | edge | edge_start_skew_ns | 0.04706 | min -0.2 max 0.2 | met |
| ss_best_passive | edge | edge_ready_margin_ns | 5.074 | min 0.5 | met |
| ss_best_passive | edge | edge_setup_skew_ns | 0.12368 | min -0.2 max 0.2 | met |
| ss_best_passive | trim | trim_code | 7 | min 2 max 29 | met |
| ss_best_passive | trim | trim_cycles | 8 | max 64 | met |
| ff_worst_passive | core | monotonic | 1 | min 1 | met |
| ff_worst_passive | core | code_10ns | 16.2864 | min 2 max 29 | met |
| ff_worst_passive | chain | chain_flip | 1 | min 1 | met |
| ff_worst_passive | chain | chain_skew_ns | -0.02639 | min -0.4 max 0.4 | met |
| ff_worst_passive | chain | chain_lowest_v | -0.0911323 | min -0.3 | met |
| ff_worst_passive | startup | startup_ok | 1 | min 1 | met |
| ff_worst_passive | edge | edge_settled | 1 | min 1 | met |
| ff_worst_passive | edge | edge_overlap | 0 | max 0 | met |
| ff_worst_passive | edge | edge_start_skew_ns | 0.01614 | min -0.2 max 0.2 | met |
| ff_worst_passive | edge | edge_ready_margin_ns | 2.896 | min 0.5 | met |
| ff_worst_passive | edge | edge_setup_skew_ns | 0.04752 | min -0.2 max 0.2 | met |
| ff_worst_passive | trim | trim_code | 17 | min 2 max 29 | met |
| ff_worst_passive | trim | trim_cycles | 8 | max 64 | met |

1 figures missed their row or failed to run.
