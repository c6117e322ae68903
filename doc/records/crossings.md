# crossings record

Made by `make record-crossings` (python/record.py) at commit 45de1e4, on the extracted cam_pair, with `signoff sim` and no mismatch. Status: complete.

## race bench

| Point | match_delay_ns | hold_min_frac | fall_max_frac | evl_after_m2_ns | match_errors |
|---|---|---|---|---|---|
| ss_cold_temp_-40.0_vdd_1.08 | 1.127 | 0.981 | 0.006258 | 0.1078 | 0 |
| ss_cold_temp_-40.0_vdd_1.32 | 0.6478 | 0.9816 | 0.01202 | 0.03524 | 0 |
| ss_cold_temp_125.0_vdd_1.08 | 1.128 | 0.9815 | 0.01308 | 0.1095 | 0 |
| ss_cold_temp_125.0_vdd_1.32 | 0.7351 | 0.9818 | 0.01914 | 0.0362 | 0 |
| ff_hot_temp_-40.0_vdd_1.08 | 0.7101 | 0.9813 | 0.01677 | 0.07591 | 0 |
| ff_hot_temp_-40.0_vdd_1.32 | 0.4656 | 0.9816 | 0.02335 | 0.0332 | 0 |
| ff_hot_temp_125.0_vdd_1.08 | 0.7397 | 0.9806 | 0.02858 | 0.08058 | 0 |
| ff_hot_temp_125.0_vdd_1.32 | 0.5358 | 0.9809 | 0.03499 | 0.03909 | 0 |
| sf_cold_temp_-40.0_vdd_1.08 | 0.9323 | 0.9819 | 0.01665 | 0.07749 | 0 |
| sf_cold_temp_-40.0_vdd_1.32 | 0.5639 | 0.9822 | 0.02253 | 0.02578 | 0 |
| sf_cold_temp_125.0_vdd_1.08 | 0.9384 | 0.9827 | 0.0279 | 0.07884 | 0 |
| sf_cold_temp_125.0_vdd_1.32 | 0.6378 | 0.9828 | 0.03342 | 0.0266 | 0 |
| fs_hot_temp_-40.0_vdd_1.08 | 0.8565 | 0.9802 | 0.006574 | 0.1018 | 0 |
| fs_hot_temp_-40.0_vdd_1.32 | 0.5336 | 0.9807 | 0.01249 | 0.04189 | 0 |
| fs_hot_temp_125.0_vdd_1.08 | 0.8733 | 0.9804 | 0.01356 | 0.1028 | 0 |
| fs_hot_temp_125.0_vdd_1.32 | 0.609 | 0.9808 | 0.01982 | 0.04796 | 0 |

## cshare bench

| Point | ml_min_frac | cs_m1_margin_frac | match_errors |
|---|---|---|---|
| ff_hot_temp_-40.0_vdd_1.08 | 0.9775 | 0.6165 | 0 |
| ff_hot_temp_-40.0_vdd_1.32 | 0.9771 | 0.5921 | 0 |
| ff_hot_temp_125.0_vdd_1.08 | 0.9775 | 0.5207 | 0 |
| ff_hot_temp_125.0_vdd_1.32 | 0.9779 | 0.5198 | 0 |

## droop bench

| Point | droop_mv | miss_m1_min |
|---|---|---|
| ff_hot_temp_-40.0_vdd_1.08 | 32.43 | 1.128 |
| ff_hot_temp_-40.0_vdd_1.32 | 39.71 | 1.376 |
| ff_hot_temp_125.0_vdd_1.08 | 38.5 | 1.111 |
| ff_hot_temp_125.0_vdd_1.32 | 45.83 | 1.354 |
