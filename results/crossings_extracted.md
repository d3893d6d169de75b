# Block benches at the crossings of the ranges

Each block's shortest testbench was run once at every crossing below, one ngspice thread a run, with the extracted dead-time core where the bench holds it. The command was `tclsh scripts/batch.tcl crossings 4 extracted`. A figure outside its row is marked MISS, and a run that failed or printed no figure is marked FAILED.

| Crossing | Process | vdd | Temperature | vddh | Passives | Bias reference |
|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 1.08 V | -40 C | 3.6 V | of the process | 10 uA |
| ff_hot_1v08 | ff | 1.08 V | 125 C | 3.3 V | of the process | 10 uA |
| ff_hot_high | ff | 1.32 V | 125 C | 3.6 V | of the process | 10 uA |
| sf_cold | sf | 1.20 V | -40 C | 3.3 V | of the process | 10 uA |
| sf_hot | sf | 1.20 V | 125 C | 3.3 V | of the process | 10 uA |
| fs_cold | fs | 1.20 V | -40 C | 3.3 V | of the process | 10 uA |
| fs_hot | fs | 1.20 V | 125 C | 3.3 V | of the process | 10 uA |
| ss_best_passive | ss | 1.08 V | 27 C | 3.0 V | res bcs, cap bcs | 10 uA |
| ff_worst_passive | ff | 1.32 V | 27 C | 3.6 V | res wcs, cap wcs | 10 uA |
| tt_most_cold | tt | 1.32 V | -40 C | 3.3 V | res wcs, cap wcs | 8 uA |
| tt_most_hot | tt | 1.32 V | 125 C | 3.3 V | res wcs, cap wcs | 8 uA |
| ss_most_cold | ss | 1.32 V | -40 C | 3.0 V | res wcs, cap wcs | 8 uA |
| ss_most_hot | ss | 1.32 V | 125 C | 3.0 V | res wcs, cap wcs | 8 uA |
| ff_most | ff | 1.32 V | 27 C | 3.6 V | res wcs, cap wcs | 8 uA |
| tt_fewest | tt | 1.08 V | 27 C | 3.3 V | res bcs, cap bcs | 12 uA |
| tt_fewest_hot | tt | 1.08 V | 125 C | 3.3 V | res bcs, cap bcs | 12 uA |
| ss_fewest_cold | ss | 1.08 V | -40 C | 3.0 V | res bcs, cap bcs | 12 uA |
| ff_fewest_cold | ff | 1.08 V | -40 C | 3.6 V | res bcs, cap bcs | 12 uA |
| ff_fewest_hot | ff | 1.08 V | 125 C | 3.6 V | res bcs, cap bcs | 12 uA |

The figures of every crossing are listed below.

| Crossing | Bench | Figure | Value | Row | Verdict |
|---|---|---|---|---|---|
| ss_cold_3v6 | core | monotonic | 1 | min 1 | met |
| ss_cold_3v6 | core | code_10ns | 18.6321 | min 2 max 29 | met |
| ss_cold_3v6 | chain | chain_skew_ns | 0.02154 | min -0.4 max 0.4 | met |
| ss_cold_3v6 | chain | chain_flip | 1 | min 1 | met |
| ss_cold_3v6 | chain | chain_lowest_v | -0.393753 | min -0.3 | MISS |
| ss_cold_3v6 | startup | startup_ok | 1 | min 1 | met |
| ss_cold_3v6 | edge | edge_settled | 1 | min 1 | met |
| ss_cold_3v6 | edge | edge_overlap | 0 | max 0 | met |
| ss_cold_3v6 | edge | edge_start_skew_ns | 0.05647 | min -0.2 max 0.2 | met |
| ss_cold_3v6 | edge | edge_ready_margin_ns | 5.35 | min 0.5 | met |
| ss_cold_3v6 | edge | edge_setup_skew_ns | 0.12669 | min -0.2 max 0.2 | met |
| ss_cold_3v6 | trim | trim_code | 22 | min 2 max 29 | met |
| ss_cold_3v6 | trim | trim_cycles | 8 | max 64 | met |
| ss_cold_3v6 | trim | iref_pin_v | 0.384479 | min 0.3 | met |
| ss_cold_3v6 | trim | trim_at_limit | 0 | max 0 | met |
| ff_hot_1v08 | core | monotonic | 1 | min 1 | met |
| ff_hot_1v08 | core | code_10ns | 9.14106 | min 2 max 29 | met |
| ff_hot_1v08 | chain | chain_skew_ns | -0.06532 | min -0.4 max 0.4 | met |
| ff_hot_1v08 | chain | chain_flip | 1 | min 1 | met |
| ff_hot_1v08 | chain | chain_lowest_v | -0.139269 | min -0.3 | met |
| ff_hot_1v08 | startup | startup_ok | 1 | min 1 | met |
| ff_hot_1v08 | edge | edge_settled | 1 | min 1 | met |
| ff_hot_1v08 | edge | edge_overlap | 0 | max 0 | met |
| ff_hot_1v08 | edge | edge_start_skew_ns | 0.02353 | min -0.2 max 0.2 | met |
| ff_hot_1v08 | edge | edge_ready_margin_ns | 3.953 | min 0.5 | met |
| ff_hot_1v08 | edge | edge_setup_skew_ns | 0.07281 | min -0.2 max 0.2 | met |
| ff_hot_1v08 | trim | trim_code | 10 | min 2 max 29 | met |
| ff_hot_1v08 | trim | trim_cycles | 8 | max 64 | met |
| ff_hot_1v08 | trim | iref_pin_v | 0.534923 | min 0.3 | met |
| ff_hot_1v08 | trim | trim_at_limit | 0 | max 0 | met |
| ff_hot_high | core | monotonic | 1 | min 1 | met |
| ff_hot_high | core | code_10ns | 10.0398 | min 2 max 29 | met |
| ff_hot_high | chain | chain_skew_ns | -0.05687 | min -0.4 max 0.4 | met |
| ff_hot_high | chain | chain_flip | 1 | min 1 | met |
| ff_hot_high | chain | chain_lowest_v | -0.0905861 | min -0.3 | met |
| ff_hot_high | startup | startup_ok | 1 | min 1 | met |
| ff_hot_high | edge | edge_settled | 1 | min 1 | met |
| ff_hot_high | edge | edge_overlap | 0 | max 0 | met |
| ff_hot_high | edge | edge_start_skew_ns | 0.02189 | min -0.2 max 0.2 | met |
| ff_hot_high | edge | edge_ready_margin_ns | 3.174 | min 0.5 | met |
| ff_hot_high | edge | edge_setup_skew_ns | 0.04928 | min -0.2 max 0.2 | met |
| ff_hot_high | trim | trim_code | 10 | min 2 max 29 | met |
| ff_hot_high | trim | trim_cycles | 8 | max 64 | met |
| ff_hot_high | trim | iref_pin_v | 0.756123 | min 0.3 | met |
| ff_hot_high | trim | trim_at_limit | 0 | max 0 | met |
| sf_cold | core | monotonic | 1 | min 1 | met |
| sf_cold | core | code_10ns | 13.838 | min 2 max 29 | met |
| sf_cold | chain | chain_skew_ns | -0.03126 | min -0.4 max 0.4 | met |
| sf_cold | chain | chain_flip | 1 | min 1 | met |
| sf_cold | chain | chain_lowest_v | -0.123408 | min -0.3 | met |
| sf_cold | startup | startup_ok | 1 | min 1 | met |
| sf_cold | edge | edge_settled | 1 | min 1 | met |
| sf_cold | edge | edge_overlap | 0 | max 0 | met |
| sf_cold | edge | edge_start_skew_ns | 0.03136 | min -0.2 max 0.2 | met |
| sf_cold | edge | edge_ready_margin_ns | 3.87 | min 0.5 | met |
| sf_cold | edge | edge_setup_skew_ns | 0.07758 | min -0.2 max 0.2 | met |
| sf_cold | trim | trim_code | 15 | min 2 max 29 | met |
| sf_cold | trim | trim_cycles | 8 | max 64 | met |
| sf_cold | trim | iref_pin_v | 0.575991 | min 0.3 | met |
| sf_cold | trim | trim_at_limit | 0 | max 0 | met |
| sf_hot | core | monotonic | 1 | min 1 | met |
| sf_hot | core | code_10ns | 13.7906 | min 2 max 29 | met |
| sf_hot | chain | chain_skew_ns | -0.10678 | min -0.4 max 0.4 | met |
| sf_hot | chain | chain_flip | 1 | min 1 | met |
| sf_hot | chain | chain_lowest_v | -0.104755 | min -0.3 | met |
| sf_hot | startup | startup_ok | 1 | min 1 | met |
| sf_hot | edge | edge_settled | 1 | min 1 | met |
| sf_hot | edge | edge_overlap | 0 | max 0 | met |
| sf_hot | edge | edge_start_skew_ns | 0.03381 | min -0.2 max 0.2 | met |
| sf_hot | edge | edge_ready_margin_ns | 3.955 | min 0.5 | met |
| sf_hot | edge | edge_setup_skew_ns | 0.06302 | min -0.2 max 0.2 | met |
| sf_hot | trim | trim_code | 15 | min 2 max 29 | met |
| sf_hot | trim | trim_cycles | 8 | max 64 | met |
| sf_hot | trim | iref_pin_v | 0.615628 | min 0.3 | met |
| sf_hot | trim | trim_at_limit | 0 | max 0 | met |
| fs_cold | core | monotonic | 1 | min 1 | met |
| fs_cold | core | code_10ns | 14.4554 | min 2 max 29 | met |
| fs_cold | chain | chain_skew_ns | 0.0604 | min -0.4 max 0.4 | met |
| fs_cold | chain | chain_flip | 1 | min 1 | met |
| fs_cold | chain | chain_lowest_v | -0.105345 | min -0.3 | met |
| fs_cold | startup | startup_ok | 1 | min 1 | met |
| fs_cold | edge | edge_settled | 1 | min 1 | met |
| fs_cold | edge | edge_overlap | 0 | max 0 | met |
| fs_cold | edge | edge_start_skew_ns | 0.02192 | min -0.2 max 0.2 | met |
| fs_cold | edge | edge_ready_margin_ns | 3.841 | min 0.5 | met |
| fs_cold | edge | edge_setup_skew_ns | 0.07829 | min -0.2 max 0.2 | met |
| fs_cold | trim | trim_code | 16 | min 2 max 29 | met |
| fs_cold | trim | trim_cycles | 8 | max 64 | met |
| fs_cold | trim | iref_pin_v | 0.527373 | min 0.3 | met |
| fs_cold | trim | trim_at_limit | 0 | max 0 | met |
| fs_hot | core | monotonic | 1 | min 1 | met |
| fs_hot | core | code_10ns | 14.4406 | min 2 max 29 | met |
| fs_hot | chain | chain_skew_ns | 0.00813 | min -0.4 max 0.4 | met |
| fs_hot | chain | chain_flip | 1 | min 1 | met |
| fs_hot | chain | chain_lowest_v | -0.0952099 | min -0.3 | met |
| fs_hot | startup | startup_ok | 1 | min 1 | met |
| fs_hot | edge | edge_settled | 1 | min 1 | met |
| fs_hot | edge | edge_overlap | 0 | max 0 | met |
| fs_hot | edge | edge_start_skew_ns | 0.01845 | min -0.2 max 0.2 | met |
| fs_hot | edge | edge_ready_margin_ns | 4.105 | min 0.5 | met |
| fs_hot | edge | edge_setup_skew_ns | 0.06271 | min -0.2 max 0.2 | met |
| fs_hot | trim | trim_code | 16 | min 2 max 29 | met |
| fs_hot | trim | trim_cycles | 8 | max 64 | met |
| fs_hot | trim | iref_pin_v | 0.564327 | min 0.3 | met |
| fs_hot | trim | trim_at_limit | 0 | max 0 | met |
| ss_best_passive | core | monotonic | 1 | min 1 | met |
| ss_best_passive | core | code_10ns | 12.3281 | min 2 max 29 | met |
| ss_best_passive | chain | chain_skew_ns | 0.02461 | min -0.4 max 0.4 | met |
| ss_best_passive | chain | chain_flip | 1 | min 1 | met |
| ss_best_passive | chain | chain_lowest_v | -0.200883 | min -0.3 | met |
| ss_best_passive | startup | startup_ok | 1 | min 1 | met |
| ss_best_passive | edge | edge_settled | 1 | min 1 | met |
| ss_best_passive | edge | edge_overlap | 0 | max 0 | met |
| ss_best_passive | edge | edge_start_skew_ns | 0.04725 | min -0.2 max 0.2 | met |
| ss_best_passive | edge | edge_ready_margin_ns | 5.434 | min 0.5 | met |
| ss_best_passive | edge | edge_setup_skew_ns | 0.12888 | min -0.2 max 0.2 | met |
| ss_best_passive | trim | trim_code | 15 | min 2 max 29 | met |
| ss_best_passive | trim | trim_cycles | 8 | max 64 | met |
| ss_best_passive | trim | iref_pin_v | 0.405881 | min 0.3 | met |
| ss_best_passive | trim | trim_at_limit | 0 | max 0 | met |
| ff_worst_passive | core | monotonic | 1 | min 1 | met |
| ff_worst_passive | core | code_10ns | 16.7138 | min 2 max 29 | met |
| ff_worst_passive | chain | chain_skew_ns | -0.02639 | min -0.4 max 0.4 | met |
| ff_worst_passive | chain | chain_flip | 1 | min 1 | met |
| ff_worst_passive | chain | chain_lowest_v | -0.0911323 | min -0.3 | met |
| ff_worst_passive | startup | startup_ok | 1 | min 1 | met |
| ff_worst_passive | edge | edge_settled | 1 | min 1 | met |
| ff_worst_passive | edge | edge_overlap | 0 | max 0 | met |
| ff_worst_passive | edge | edge_start_skew_ns | 0.01623 | min -0.2 max 0.2 | met |
| ff_worst_passive | edge | edge_ready_margin_ns | 3.044 | min 0.5 | met |
| ff_worst_passive | edge | edge_setup_skew_ns | 0.05829 | min -0.2 max 0.2 | met |
| ff_worst_passive | trim | trim_code | 17 | min 2 max 29 | met |
| ff_worst_passive | trim | trim_cycles | 8 | max 64 | met |
| ff_worst_passive | trim | iref_pin_v | 0.717497 | min 0.3 | met |
| ff_worst_passive | trim | trim_at_limit | 0 | max 0 | met |
| tt_most_cold | core | monotonic | 1 | min 1 | met |
| tt_most_cold | core | code_10ns | 22.0748 | min 2 max 29 | met |
| tt_most_cold | chain | chain_skew_ns | 0.02309 | min -0.4 max 0.4 | met |
| tt_most_cold | chain | chain_flip | 1 | min 1 | met |
| tt_most_cold | chain | chain_lowest_v | -0.0757182 | min -0.3 | met |
| tt_most_cold | startup | startup_ok | 1 | min 1 | met |
| tt_most_cold | edge | edge_settled | 1 | min 1 | met |
| tt_most_cold | edge | edge_overlap | 0 | max 0 | met |
| tt_most_cold | edge | edge_start_skew_ns | 0.01991 | min -0.2 max 0.2 | met |
| tt_most_cold | edge | edge_ready_margin_ns | 3.452 | min 0.5 | met |
| tt_most_cold | edge | edge_setup_skew_ns | 0.05552 | min -0.2 max 0.2 | met |
| tt_most_cold | trim | trim_code | 23 | min 2 max 29 | met |
| tt_most_cold | trim | trim_cycles | 8 | max 64 | met |
| tt_most_cold | trim | iref_pin_v | 0.690709 | min 0.3 | met |
| tt_most_cold | trim | trim_at_limit | 0 | max 0 | met |
| tt_most_hot | core | monotonic | 1 | min 1 | met |
| tt_most_hot | core | code_10ns | 22.1928 | min 2 max 29 | met |
| tt_most_hot | chain | chain_skew_ns | -0.04434 | min -0.4 max 0.4 | met |
| tt_most_hot | chain | chain_flip | 1 | min 1 | met |
| tt_most_hot | chain | chain_lowest_v | -0.0763512 | min -0.3 | met |
| tt_most_hot | startup | startup_ok | 1 | min 1 | met |
| tt_most_hot | edge | edge_settled | 1 | min 1 | met |
| tt_most_hot | edge | edge_overlap | 0 | max 0 | met |
| tt_most_hot | edge | edge_start_skew_ns | 0.01745 | min -0.2 max 0.2 | met |
| tt_most_hot | edge | edge_ready_margin_ns | 3.685 | min 0.5 | met |
| tt_most_hot | edge | edge_setup_skew_ns | 0.05118 | min -0.2 max 0.2 | met |
| tt_most_hot | trim | trim_code | 24 | min 2 max 29 | met |
| tt_most_hot | trim | trim_cycles | 8 | max 64 | met |
| tt_most_hot | trim | iref_pin_v | 0.732506 | min 0.3 | met |
| tt_most_hot | trim | trim_at_limit | 0 | max 0 | met |
| ss_most_cold | core | monotonic | 1 | min 1 | met |
| ss_most_cold | core | code_10ns | 23.7035 | min 2 max 29 | met |
| ss_most_cold | chain | chain_skew_ns | 0.07919 | min -0.4 max 0.4 | met |
| ss_most_cold | chain | chain_flip | 1 | min 1 | met |
| ss_most_cold | chain | chain_lowest_v | -0.0646602 | min -0.3 | met |
| ss_most_cold | startup | startup_ok | 1 | min 1 | met |
| ss_most_cold | edge | edge_settled | 1 | min 1 | met |
| ss_most_cold | edge | edge_overlap | 0 | max 0 | met |
| ss_most_cold | edge | edge_start_skew_ns | 0.02605 | min -0.2 max 0.2 | met |
| ss_most_cold | edge | edge_ready_margin_ns | 3.889 | min 0.5 | met |
| ss_most_cold | edge | edge_setup_skew_ns | 0.04722 | min -0.2 max 0.2 | met |
| ss_most_cold | trim | trim_code | 25 | min 2 max 29 | met |
| ss_most_cold | trim | trim_cycles | 8 | max 64 | met |
| ss_most_cold | trim | iref_pin_v | 0.643904 | min 0.3 | met |
| ss_most_cold | trim | trim_at_limit | 0 | max 0 | met |
| ss_most_hot | core | monotonic | 1 | min 1 | met |
| ss_most_hot | core | code_10ns | 23.9719 | min 2 max 29 | met |
| ss_most_hot | chain | chain_skew_ns | -0.00475 | min -0.4 max 0.4 | met |
| ss_most_hot | chain | chain_flip | 1 | min 1 | met |
| ss_most_hot | chain | chain_lowest_v | -0.0629947 | min -0.3 | met |
| ss_most_hot | startup | startup_ok | 1 | min 1 | met |
| ss_most_hot | edge | edge_settled | 1 | min 1 | met |
| ss_most_hot | edge | edge_overlap | 0 | max 0 | met |
| ss_most_hot | edge | edge_start_skew_ns | 0.02303 | min -0.2 max 0.2 | met |
| ss_most_hot | edge | edge_ready_margin_ns | 4.144 | min 0.5 | met |
| ss_most_hot | edge | edge_setup_skew_ns | 0.08461 | min -0.2 max 0.2 | met |
| ss_most_hot | trim | trim_code | 26 | min 2 max 29 | met |
| ss_most_hot | trim | trim_cycles | 8 | max 64 | met |
| ss_most_hot | trim | iref_pin_v | 0.683261 | min 0.3 | met |
| ss_most_hot | trim | trim_at_limit | 0 | max 0 | met |
| ff_most | core | monotonic | 1 | min 1 | met |
| ff_most | core | code_10ns | 20.6723 | min 2 max 29 | met |
| ff_most | chain | chain_skew_ns | -0.02639 | min -0.4 max 0.4 | met |
| ff_most | chain | chain_flip | 1 | min 1 | met |
| ff_most | chain | chain_lowest_v | -0.0911323 | min -0.3 | met |
| ff_most | startup | startup_ok | 1 | min 1 | met |
| ff_most | edge | edge_settled | 1 | min 1 | met |
| ff_most | edge | edge_overlap | 0 | max 0 | met |
| ff_most | edge | edge_start_skew_ns | 0.01623 | min -0.2 max 0.2 | met |
| ff_most | edge | edge_ready_margin_ns | 3.118 | min 0.5 | met |
| ff_most | edge | edge_setup_skew_ns | 0.03744 | min -0.2 max 0.2 | met |
| ff_most | trim | trim_code | 21 | min 2 max 29 | met |
| ff_most | trim | trim_cycles | 8 | max 64 | met |
| ff_most | trim | iref_pin_v | 0.751577 | min 0.3 | met |
| ff_most | trim | trim_at_limit | 0 | max 0 | met |
| tt_fewest | core | monotonic | 1 | min 1 | met |
| tt_fewest | core | code_10ns | 7.99062 | min 2 max 29 | met |
| tt_fewest | chain | chain_skew_ns | -0.01948 | min -0.4 max 0.4 | met |
| tt_fewest | chain | chain_flip | 1 | min 1 | met |
| tt_fewest | chain | chain_lowest_v | -0.208759 | min -0.3 | met |
| tt_fewest | startup | startup_ok | 1 | min 1 | met |
| tt_fewest | edge | edge_settled | 1 | min 1 | met |
| tt_fewest | edge | edge_overlap | 0 | max 0 | met |
| tt_fewest | edge | edge_start_skew_ns | 0.03081 | min -0.2 max 0.2 | met |
| tt_fewest | edge | edge_ready_margin_ns | 4.455 | min 0.5 | met |
| tt_fewest | edge | edge_setup_skew_ns | 0.10107 | min -0.2 max 0.2 | met |
| tt_fewest | trim | trim_code | 9 | min 2 max 29 | met |
| tt_fewest | trim | trim_cycles | 8 | max 64 | met |
| tt_fewest | trim | iref_pin_v | 0.423234 | min 0.3 | met |
| tt_fewest | trim | trim_at_limit | 0 | max 0 | met |
| tt_fewest_hot | core | monotonic | 1 | min 1 | met |
| tt_fewest_hot | core | code_10ns | 7.80611 | min 2 max 29 | met |
| tt_fewest_hot | chain | chain_skew_ns | -0.0608 | min -0.4 max 0.4 | met |
| tt_fewest_hot | chain | chain_flip | 1 | min 1 | met |
| tt_fewest_hot | chain | chain_lowest_v | -0.153044 | min -0.3 | met |
| tt_fewest_hot | startup | startup_ok | 1 | min 1 | met |
| tt_fewest_hot | edge | edge_settled | 1 | min 1 | met |
| tt_fewest_hot | edge | edge_overlap | 0 | max 0 | met |
| tt_fewest_hot | edge | edge_start_skew_ns | 0.02769 | min -0.2 max 0.2 | met |
| tt_fewest_hot | edge | edge_ready_margin_ns | 4.663 | min 0.5 | met |
| tt_fewest_hot | edge | edge_setup_skew_ns | 0.07886 | min -0.2 max 0.2 | met |
| tt_fewest_hot | trim | trim_code | 9 | min 2 max 29 | met |
| tt_fewest_hot | trim | trim_cycles | 8 | max 64 | met |
| tt_fewest_hot | trim | iref_pin_v | 0.451524 | min 0.3 | met |
| tt_fewest_hot | trim | trim_at_limit | 0 | max 0 | met |
| ss_fewest_cold | core | monotonic | 1 | min 1 | met |
| ss_fewest_cold | core | code_10ns | 9.10208 | min 2 max 29 | met |
| ss_fewest_cold | chain | chain_skew_ns | 0.05106 | min -0.4 max 0.4 | met |
| ss_fewest_cold | chain | chain_flip | 1 | min 1 | met |
| ss_fewest_cold | chain | chain_lowest_v | -0.258073 | min -0.3 | met |
| ss_fewest_cold | startup | startup_ok | 1 | min 1 | met |
| ss_fewest_cold | edge | edge_settled | 1 | min 1 | met |
| ss_fewest_cold | edge | edge_overlap | 0 | max 0 | met |
| ss_fewest_cold | edge | edge_start_skew_ns | 0.04418 | min -0.2 max 0.2 | met |
| ss_fewest_cold | edge | edge_ready_margin_ns | 5.184 | min 0.5 | met |
| ss_fewest_cold | edge | edge_setup_skew_ns | 0.11295 | min -0.2 max 0.2 | met |
| ss_fewest_cold | trim | trim_code | 11 | min 2 max 29 | met |
| ss_fewest_cold | trim | trim_cycles | 8 | max 64 | met |
| ss_fewest_cold | trim | iref_pin_v | 0.369387 | min 0.3 | met |
| ss_fewest_cold | trim | trim_at_limit | 0 | max 0 | met |
| ff_fewest_cold | core | monotonic | 1 | min 1 | met |
| ff_fewest_cold | core | code_10ns | 6.81972 | min 2 max 29 | met |
| ff_fewest_cold | chain | chain_skew_ns | -0.02416 | min -0.4 max 0.4 | met |
| ff_fewest_cold | chain | chain_flip | 1 | min 1 | met |
| ff_fewest_cold | chain | chain_lowest_v | -0.237473 | min -0.3 | met |
| ff_fewest_cold | startup | startup_ok | 1 | min 1 | met |
| ff_fewest_cold | edge | edge_settled | 1 | min 1 | met |
| ff_fewest_cold | edge | edge_overlap | 0 | max 0 | met |
| ff_fewest_cold | edge | edge_start_skew_ns | 0.03175 | min -0.2 max 0.2 | met |
| ff_fewest_cold | edge | edge_ready_margin_ns | 3.775 | min 0.5 | met |
| ff_fewest_cold | edge | edge_setup_skew_ns | 0.06361 | min -0.2 max 0.2 | met |
| ff_fewest_cold | trim | trim_code | 7 | min 2 max 29 | met |
| ff_fewest_cold | trim | trim_cycles | 8 | max 64 | met |
| ff_fewest_cold | trim | iref_pin_v | 0.465739 | min 0.3 | met |
| ff_fewest_cold | trim | trim_at_limit | 0 | max 0 | met |
| ff_fewest_hot | core | monotonic | 1 | min 1 | met |
| ff_fewest_hot | core | code_10ns | 6.62971 | min 2 max 29 | met |
| ff_fewest_hot | chain | chain_skew_ns | -0.07448 | min -0.4 max 0.4 | met |
| ff_fewest_hot | chain | chain_flip | 1 | min 1 | met |
| ff_fewest_hot | chain | chain_lowest_v | -0.168428 | min -0.3 | met |
| ff_fewest_hot | startup | startup_ok | 1 | min 1 | met |
| ff_fewest_hot | edge | edge_settled | 1 | min 1 | met |
| ff_fewest_hot | edge | edge_overlap | 0 | max 0 | met |
| ff_fewest_hot | edge | edge_start_skew_ns | 0.02353 | min -0.2 max 0.2 | met |
| ff_fewest_hot | edge | edge_ready_margin_ns | 3.901 | min 0.5 | met |
| ff_fewest_hot | edge | edge_setup_skew_ns | 0.07274 | min -0.2 max 0.2 | met |
| ff_fewest_hot | trim | trim_code | 7 | min 2 max 29 | met |
| ff_fewest_hot | trim | trim_cycles | 8 | max 64 | met |
| ff_fewest_hot | trim | iref_pin_v | 0.502937 | min 0.3 | met |
| ff_fewest_hot | trim | trim_at_limit | 0 | max 0 | met |

1 figures missed their row or failed to run.
