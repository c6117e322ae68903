# crossings record

Made by `make record-crossings` (python/record.py) at commit bbea24f with uncommitted changes, on the extracted cam_word, with `signoff sim` and no mismatch. Status: complete.

## race bench

| Point | match_delay_ns | hold_min_frac | fall_max_frac | evl_after_m2_ns | match_errors |
|---|---|---|---|---|---|
| ss_cold_temp_-40.0_vdd_1.08 | 1.444 | 0.9459 | 0.008567 | 0.1559 | 0 |
| ss_cold_temp_-40.0_vdd_1.32 | 0.8742 | 0.9457 | 0.004019 | 0.05027 | 0 |
| ss_cold_temp_125.0_vdd_1.08 | 1.462 | 0.9456 | 0.003308 | 0.09773 | 0 |
| ss_cold_temp_125.0_vdd_1.32 | 0.9841 | 0.9454 | 0.00434 | 0.01214 | 0 |
| ff_hot_temp_-40.0_vdd_1.08 | 0.8548 | 0.9446 | 0.002478 | 0.05807 | 0 |
| ff_hot_temp_-40.0_vdd_1.32 | 0.581 | 0.9446 | 0.006315 | 0.01337 | 0 |
| ff_hot_temp_125.0_vdd_1.08 | 0.9139 | 0.9415 | 0.01149 | 0.03866 | 0 |
| ff_hot_temp_125.0_vdd_1.32 | 0.6871 | 0.9415 | 0.01833 | 0.002992 | 0 |
| sf_cold_temp_-40.0_vdd_1.08 | 1.153 | 0.9468 | 0.002192 | 0.06642 | 0 |
| sf_cold_temp_-40.0_vdd_1.32 | 0.7292 | 0.9466 | 0.007628 | 0.005902 | 0 |
| sf_cold_temp_125.0_vdd_1.08 | 1.167 | 0.9471 | 0.01248 | 0.01119 | 0 |
| sf_cold_temp_125.0_vdd_1.32 | 0.8273 | 0.9466 | 0.01917 | -0.0255 | 0 |
| fs_hot_temp_-40.0_vdd_1.08 | 1.064 | 0.9436 | 0.00919 | 0.1206 | 0 |
| fs_hot_temp_-40.0_vdd_1.32 | 0.6884 | 0.9435 | 0.004093 | 0.0434 | 0 |
| fs_hot_temp_125.0_vdd_1.08 | 1.114 | 0.9424 | 0.003424 | 0.09572 | 0 |
| fs_hot_temp_125.0_vdd_1.32 | 0.799 | 0.9424 | 0.003194 | 0.03206 | 0 |

## cshare bench

| Point | ml_min_frac | cs_m1_margin_frac | match_errors |
|---|---|---|---|
| ff_hot_temp_-40.0_vdd_1.08 | 0.9202 | 0.6814 | 0 |
| ff_hot_temp_-40.0_vdd_1.32 | 0.9219 | 0.6618 | 0 |
| ff_hot_temp_125.0_vdd_1.08 | 0.9231 | 0.5844 | 0 |
| ff_hot_temp_125.0_vdd_1.32 | 0.9261 | 0.5878 | 0 |

## droop bench

| Point | droop_mv | miss_m1_min |
|---|---|---|
| ff_hot_temp_-40.0_vdd_1.08 | 107.8 | 1.158 |
| ff_hot_temp_-40.0_vdd_1.32 | 133.5 | 1.412 |
| ff_hot_temp_125.0_vdd_1.08 | 110.4 | 1.124 |
| ff_hot_temp_125.0_vdd_1.32 | 135.8 | 1.37 |
