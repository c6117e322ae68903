# clock record

Made by `make record-clock` (python/record_clock.py) at commit bed6ea3, on the extracted cam_pair, with `signoff sim`, without mismatch except in section 6 (40 fixed-seed samples), in 31 minutes. The variant decks are the committed benches with CLK retimed, and every time of their inputs and measures moved with its CLK edge. Status: complete.

## 1. Least CLK high time

Every high phase of write_hold and search.sp is shortened with the low phases kept at 2.5 ns, and a high time passes when every run below passes (errors 0 with wl_end_to_clk_ns of at least 0.3 ns, match_errors 0).

| High time (ns) | Bench | Point | Figures | Result |
|---|---|---|---|---|
| 1.5 | clock_high_1p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns -0.381 | fails: wl_end_to_clk_ns below 0.3 |
| 1.5 | clock_high_1p5_write_hold | ss_cold_temp_125.0 | errors 18, wl_end_to_clk_ns -0.6078 | fails: errors above 0; wl_end_to_clk_ns below 0.3 |
| 1.5 | clock_high_1p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.5 | clock_high_1p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.5 | clock_high_1p5_search | ff_hot | match_errors 0 | passes |
| 1.75 | clock_high_1p75_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns -0.1373 | fails: wl_end_to_clk_ns below 0.3 |
| 1.75 | clock_high_1p75_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns -0.3805 | fails: wl_end_to_clk_ns below 0.3 |
| 1.75 | clock_high_1p75_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.75 | clock_high_1p75_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.75 | clock_high_1p75_search | ff_hot | match_errors 0 | passes |
| 2 | clock_high_2_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.1147 | fails: wl_end_to_clk_ns below 0.3 |
| 2 | clock_high_2_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns -0.1353 | fails: wl_end_to_clk_ns below 0.3 |
| 2 | clock_high_2_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2 | clock_high_2_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2 | clock_high_2_search | ff_hot | match_errors 0 | passes |
| 2.25 | clock_high_2p25_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.3647 | passes |
| 2.25 | clock_high_2p25_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.1171 | fails: wl_end_to_clk_ns below 0.3 |
| 2.25 | clock_high_2p25_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.25 | clock_high_2p25_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.25 | clock_high_2p25_search | ff_hot | match_errors 0 | passes |
| 2.375 | clock_high_2p375_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.4897 | passes |
| 2.375 | clock_high_2p375_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.2421 | fails: wl_end_to_clk_ns below 0.3 |
| 2.375 | clock_high_2p375_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.375 | clock_high_2p375_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.375 | clock_high_2p375_search | ff_hot | match_errors 0 | passes |
| 2.5 | clock_high_2p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6147 | passes |
| 2.5 | clock_high_2p5_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3671 | passes |
| 2.5 | clock_high_2p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.5 | clock_high_2p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.5 | clock_high_2p5_search | ff_hot | match_errors 0 | passes |

## 2. Greatest CLK high time

The droop deck holds both its evaluations for 20.1 ns at ff_hot. The droop of the miss word's ML is read in the first and that of the hit word's M2 in the second, each at the high time below after its own CLK rise, with MATCH (hit / miss, as fractions of VDD). The droop limit is 120 mV. The ML figure stays at 45.83 mV at every high time, because it is the fall of ML from its peak after precharge release back to VDD, so it bounds no high time and the result is judged on M2 and MATCH.

| High time (ns) | ML droop (mV) | M2 droop (mV) | MATCH hit / miss | Result |
|---|---|---|---|---|
| 2.5 | 45.83 | 35.89 | 1.000 / 0.000 | passes |
| 3 | 45.83 | 36.41 | 1.000 / 0.000 | passes |
| 3.5 | 45.83 | 36.92 | 1.000 / 0.000 | passes |
| 4 | 45.83 | 37.43 | 1.000 / 0.000 | passes |
| 4.5 | 45.83 | 37.95 | 1.000 / 0.000 | passes |
| 5 | 45.83 | 38.46 | 1.000 / 0.000 | passes |
| 5.5 | 45.83 | 38.97 | 1.000 / 0.000 | passes |
| 6 | 45.83 | 39.48 | 1.000 / 0.000 | passes |
| 6.5 | 45.83 | 39.99 | 1.000 / 0.000 | passes |
| 7 | 45.83 | 40.5 | 1.000 / 0.000 | passes |
| 7.5 | 45.83 | 41.01 | 1.000 / 0.000 | passes |
| 8 | 45.83 | 41.52 | 1.000 / 0.000 | passes |
| 8.5 | 45.83 | 42.03 | 1.000 / 0.000 | passes |
| 9 | 45.83 | 42.53 | 1.000 / 0.000 | passes |
| 9.5 | 45.83 | 43.04 | 1.000 / 0.000 | passes |
| 10 | 45.83 | 43.54 | 1.000 / 0.000 | passes |
| 12 | 45.83 | 45.56 | 1.000 / 0.000 | passes |
| 14 | 45.83 | 47.56 | 1.000 / 0.000 | passes |
| 16 | 45.83 | 49.55 | 1.000 / 0.000 | passes |
| 18 | 45.83 | 51.53 | 1.000 / 0.000 | passes |
| 20 | 45.83 | 53.51 | 1.000 / 0.000 | passes |

## 3. Least CLK low time

Every low phase after an evaluation is shortened with the high phases kept at 2.5 ns. The search variant adds an evaluation of the previous key ahead of the searched one, so M2 and the replica must recharge in the low phase. Inputs change at CLK falling, or 1.25 ns after it where that leaves 1.0 ns of setup, so the sweep stops at 1.0 ns.

| Low time (ns) | Bench | Point | Figures | Result |
|---|---|---|---|---|
| 1 | clock_low_1_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6147 | passes |
| 1 | clock_low_1_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3671 | passes |
| 1 | clock_low_1_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1 | clock_low_1_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.25 | clock_low_1p25_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6147 | passes |
| 1.25 | clock_low_1p25_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3671 | passes |
| 1.25 | clock_low_1p25_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.25 | clock_low_1p25_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.5 | clock_low_1p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6147 | passes |
| 1.5 | clock_low_1p5_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3671 | passes |
| 1.5 | clock_low_1p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.5 | clock_low_1p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.75 | clock_low_1p75_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6147 | passes |
| 1.75 | clock_low_1p75_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3671 | passes |
| 1.75 | clock_low_1p75_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.75 | clock_low_1p75_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2 | clock_low_2_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6147 | passes |
| 2 | clock_low_2_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3671 | passes |
| 2 | clock_low_2_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2 | clock_low_2_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.5 | clock_low_2p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6147 | passes |
| 2.5 | clock_low_2p5_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3671 | passes |
| 2.5 | clock_low_2p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.5 | clock_low_2p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |

## 4. Greatest CLK low time

One run of each bench at ff_hot holds every low phase after an evaluation for 20 ns, and MATCH is read just before the next rise.

| Low time (ns) | Bench | Point | Figures | Result |
|---|---|---|---|---|
| 20 | clock_long_low_write_hold | ff_hot | errors 0, wl_end_to_clk_ns 1.397 | passes |
| 20 | clock_long_low_search | ff_hot | match_errors 0 | passes |

## 5. Bounds

The bounds below follow from the runs above.

| Bound | Value | From |
|---|---|---|
| Least CLK high | 2.5 ns | write_hold at ss_cold -40 and 125 C, search at ss_cold and ff_hot |
| Greatest CLK high | 20 ns | M2 droop within 120 mV at ff_hot, MATCH reads correctly through 20 ns of CLK high |
| Greatest CLK high, ML droop included | 20 ns | the droop row's figure, ML and M2, within 120 mV at ff_hot |
| Least CLK low | 1 ns | write_hold and search at ss_cold -40 and 125 C, 1.0 ns input setup |
| Greatest CLK low | at least 20 ns | write_hold and search at ff_hot |

## 6. Bounds with mismatch

The write_hold and search variants at the least high and low times are run again at ss_cold, -40 and 125 C, and the droop variant at ff_hot, each with 40 fixed-seed mismatch samples. Each row gives the worst figures over the samples of one point, judged as above, and the droop row judges M2 and MATCH at the greatest high time.

| Bound | Value (ns) | Bench | Point | Samples | Worst figures | Result |
|---|---|---|---|---|---|---|
| Least CLK high | 2.5 | clock_high_2p5_write_hold | ss_cold_temp_-40.0 | 40 | errors 0, wl_end_to_clk_ns 0.5704 | passes |
| Least CLK high | 2.5 | clock_high_2p5_write_hold | ss_cold_temp_125.0 | 40 | errors 0, wl_end_to_clk_ns 0.3228 | passes |
| Least CLK high | 2.5 | clock_high_2p5_search | ss_cold_temp_-40.0 | 40 | match_errors 0 | passes |
| Least CLK high | 2.5 | clock_high_2p5_search | ss_cold_temp_125.0 | 40 | match_errors 0 | passes |
| Least CLK low | 1 | clock_low_1_write_hold | ss_cold_temp_-40.0 | 40 | errors 0, wl_end_to_clk_ns 0.5709 | passes |
| Least CLK low | 1 | clock_low_1_write_hold | ss_cold_temp_125.0 | 40 | errors 0, wl_end_to_clk_ns 0.3285 | passes |
| Least CLK low | 1 | clock_low_1_search | ss_cold_temp_-40.0 | 40 | match_errors 0 | passes |
| Least CLK low | 1 | clock_low_1_search | ss_cold_temp_125.0 | 40 | match_errors 0 | passes |
| Greatest CLK high | 20 | clock_long_high_droop | ff_hot | 40 | m2_droop_20p0_mv 61.76, hit_20p0_frac 1, miss_20p0_frac 2.919e-05 | passes |
