# crossings record

Made by `make record-crossings` (python/record.py) at commit 48be320, on the schematic cam_word, with `signoff sim` and no mismatch. Status: complete.

## race bench

| Point | match_delay_ns | hold_min_frac | fall_max_frac | evl_after_m2_ns | match_errors |
|---|---|---|---|---|---|
| ss_cold_temp_-40.0_vdd_1.08 | 1.053 | 0.9854 | 0.003845 | 0.1472 | 0 |
| ss_cold_temp_-40.0_vdd_1.32 | 0.6493 | 0.9838 | 0.003754 | 0.07583 | 0 |
| ss_cold_temp_125.0_vdd_1.08 | 1.085 | 0.9824 | 0.003928 | 0.1291 | 0 |
| ss_cold_temp_125.0_vdd_1.32 | 0.7342 | 0.9809 | 0.003572 | 0.06238 | 0 |
| ff_hot_temp_-40.0_vdd_1.08 | 0.6587 | 0.9866 | 0.004174 | 0.08509 | 0 |
| ff_hot_temp_-40.0_vdd_1.32 | 0.4494 | 0.9854 | 0.003754 | 0.04482 | 0 |
| ff_hot_temp_125.0_vdd_1.08 | 0.6988 | 0.9837 | 0.002712 | 0.07765 | 0 |
| ff_hot_temp_125.0_vdd_1.32 | 0.5244 | 0.9832 | 0.001574 | 0.0464 | 0 |
| sf_cold_temp_-40.0_vdd_1.08 | 0.8627 | 0.986 | 0.004034 | 0.1031 | 0 |
| sf_cold_temp_-40.0_vdd_1.32 | 0.5521 | 0.985 | 0.003754 | 0.04835 | 0 |
| sf_cold_temp_125.0_vdd_1.08 | 0.8786 | 0.983 | 0.003033 | 0.07565 | 0 |
| sf_cold_temp_125.0_vdd_1.32 | 0.6228 | 0.9817 | 0.002041 | 0.03866 | 0 |
| fs_hot_temp_-40.0_vdd_1.08 | 0.8037 | 0.9854 | 0.003959 | 0.1221 | 0 |
| fs_hot_temp_-40.0_vdd_1.32 | 0.5268 | 0.9849 | 0.00392 | 0.06455 | 0 |
| fs_hot_temp_125.0_vdd_1.08 | 0.845 | 0.983 | 0.003963 | 0.1142 | 0 |
| fs_hot_temp_125.0_vdd_1.32 | 0.6064 | 0.9819 | 0.003474 | 0.06476 | 0 |

## cshare bench

| Point | ml_min_frac | cs_m1_margin_frac | match_errors |
|---|---|---|---|
| ff_hot_temp_-40.0_vdd_1.08 | 0.9876 | 0.6959 | 0 |
| ff_hot_temp_-40.0_vdd_1.32 | 0.9883 | 0.6696 | 0 |
| ff_hot_temp_125.0_vdd_1.08 | 0.9864 | 0.6007 | 0 |
| ff_hot_temp_125.0_vdd_1.32 | 0.9861 | 0.5931 | 0 |

## droop bench

| Point | droop_mv | miss_m1_min |
|---|---|---|
| ff_hot_temp_-40.0_vdd_1.08 | 35.79 | 1.13 |
| ff_hot_temp_-40.0_vdd_1.32 | 48.31 | 1.381 |
| ff_hot_temp_125.0_vdd_1.08 | 50.26 | 1.11 |
| ff_hot_temp_125.0_vdd_1.32 | 57.77 | 1.355 |
