# clock record

Made by `make record-clock` (python/record_clock.py) at commit 4d7b45e, on the extracted cam_word, with `signoff sim` and no mismatch, in 16 minutes. The variant decks are the committed benches with CLK retimed, and every time of their inputs and measures moved with its CLK edge. Status: complete.

## 1. Least CLK high time

Every high phase of write_hold and search.sp is shortened with the low phases kept at 2.5 ns, and a high time passes when every run below passes (errors 0 with wl_end_to_clk_ns of at least 0.3 ns, match_errors 0).

| High time (ns) | Bench | Point | Figures | Result |
|---|---|---|---|---|
| 1.5 | clock_high_1p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns -0.2444 | fails: wl_end_to_clk_ns below 0.3 |
| 1.5 | clock_high_1p5_write_hold | ss_cold_temp_125.0 | errors 10, wl_end_to_clk_ns -0.5252 | fails: errors above 0; wl_end_to_clk_ns below 0.3 |
| 1.5 | clock_high_1p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.5 | clock_high_1p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.5 | clock_high_1p5_search | ff_hot | match_errors 0 | passes |
| 1.75 | clock_high_1p75_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.008435 | fails: wl_end_to_clk_ns below 0.3 |
| 1.75 | clock_high_1p75_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns -0.2827 | fails: wl_end_to_clk_ns below 0.3 |
| 1.75 | clock_high_1p75_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.75 | clock_high_1p75_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.75 | clock_high_1p75_search | ff_hot | match_errors 0 | passes |
| 2 | clock_high_2_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.2582 | fails: wl_end_to_clk_ns below 0.3 |
| 2 | clock_high_2_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns -0.03209 | fails: wl_end_to_clk_ns below 0.3 |
| 2 | clock_high_2_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2 | clock_high_2_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2 | clock_high_2_search | ff_hot | match_errors 0 | passes |
| 2.25 | clock_high_2p25_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.5082 | passes |
| 2.25 | clock_high_2p25_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.2172 | fails: wl_end_to_clk_ns below 0.3 |
| 2.25 | clock_high_2p25_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.25 | clock_high_2p25_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.25 | clock_high_2p25_search | ff_hot | match_errors 0 | passes |
| 2.375 | clock_high_2p375_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.6332 | passes |
| 2.375 | clock_high_2p375_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.3422 | passes |
| 2.375 | clock_high_2p375_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.375 | clock_high_2p375_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.375 | clock_high_2p375_search | ff_hot | match_errors 0 | passes |
| 2.5 | clock_high_2p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.7582 | passes |
| 2.5 | clock_high_2p5_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.4672 | passes |
| 2.5 | clock_high_2p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.5 | clock_high_2p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.5 | clock_high_2p5_search | ff_hot | match_errors 0 | passes |

## 2. Greatest CLK high time

The droop deck holds CLK high for 20.1 ns at ff_hot, and the droop of the miss word's ML and the hit word's M2 and MATCH (hit / miss, as fractions of VDD) are read at each high time below. The droop limit is 120 mV. The ML figure stays at 48.01 mV at every high time, because it is the fall of ML from its peak after precharge release back to VDD, so it bounds no high time and the result is judged on M2 and MATCH.

| High time (ns) | ML droop (mV) | M2 droop (mV) | MATCH hit / miss | Result |
|---|---|---|---|---|
| 2.5 | 48.01 | 89.21 | 1.000 / 0.000 | passes |
| 3 | 48.01 | 90.37 | 1.000 / 0.000 | passes |
| 3.5 | 48.01 | 91.53 | 1.000 / 0.000 | passes |
| 4 | 48.01 | 92.69 | 1.000 / 0.000 | passes |
| 4.5 | 48.01 | 93.85 | 1.000 / 0.000 | passes |
| 5 | 48.01 | 95 | 1.000 / 0.000 | passes |
| 5.5 | 48.01 | 96.16 | 1.000 / 0.000 | passes |
| 6 | 48.01 | 97.31 | 1.000 / 0.000 | passes |
| 6.5 | 48.01 | 98.48 | 1.000 / 0.000 | passes |
| 7 | 48.01 | 99.63 | 1.000 / 0.000 | passes |
| 7.5 | 48.01 | 100.8 | 1.000 / 0.000 | passes |
| 8 | 48.01 | 101.9 | 1.000 / 0.000 | passes |
| 8.5 | 48.01 | 103.1 | 1.000 / 0.000 | passes |
| 9 | 48.01 | 104.2 | 1.000 / 0.000 | passes |
| 9.5 | 48.01 | 105.4 | 1.000 / 0.000 | passes |
| 10 | 48.01 | 106.5 | 1.000 / 0.000 | passes |
| 12 | 48.01 | 111.1 | 1.000 / 0.000 | passes |
| 14 | 48.01 | 115.7 | 1.000 / 0.000 | passes |
| 16 | 48.01 | 120.2 | 1.000 / 0.000 | fails: M2 droop above 120 mV |
| 18 | 48.01 | 124.7 | 1.000 / 0.000 | fails: M2 droop above 120 mV |
| 20 | 48.01 | 129.3 | 1.000 / 0.000 | fails: M2 droop above 120 mV |

## 3. Least CLK low time

Every low phase after an evaluation is shortened with the high phases kept at 2.5 ns. The search variant adds an evaluation of the previous key ahead of the searched one, so M2 and the replica must recharge in the low phase. Inputs change at CLK falling, or 1.25 ns after it where that leaves 1.0 ns of setup, so the sweep stops at 1.0 ns.

| Low time (ns) | Bench | Point | Figures | Result |
|---|---|---|---|---|
| 1 | clock_low_1_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.7582 | passes |
| 1 | clock_low_1_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.4672 | passes |
| 1 | clock_low_1_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1 | clock_low_1_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.25 | clock_low_1p25_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.7582 | passes |
| 1.25 | clock_low_1p25_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.4672 | passes |
| 1.25 | clock_low_1p25_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.25 | clock_low_1p25_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.5 | clock_low_1p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.7582 | passes |
| 1.5 | clock_low_1p5_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.4672 | passes |
| 1.5 | clock_low_1p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.5 | clock_low_1p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 1.75 | clock_low_1p75_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.7582 | passes |
| 1.75 | clock_low_1p75_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.4672 | passes |
| 1.75 | clock_low_1p75_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 1.75 | clock_low_1p75_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2 | clock_low_2_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.7582 | passes |
| 2 | clock_low_2_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.4672 | passes |
| 2 | clock_low_2_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2 | clock_low_2_search | ss_cold_temp_125.0 | match_errors 0 | passes |
| 2.5 | clock_low_2p5_write_hold | ss_cold_temp_-40.0 | errors 0, wl_end_to_clk_ns 0.7582 | passes |
| 2.5 | clock_low_2p5_write_hold | ss_cold_temp_125.0 | errors 0, wl_end_to_clk_ns 0.4672 | passes |
| 2.5 | clock_low_2p5_search | ss_cold_temp_-40.0 | match_errors 0 | passes |
| 2.5 | clock_low_2p5_search | ss_cold_temp_125.0 | match_errors 0 | passes |

## 4. Greatest CLK low time

One run of each bench at ff_hot holds every low phase after an evaluation for 20 ns, and MATCH is read just before the next rise.

| Low time (ns) | Bench | Point | Figures | Result |
|---|---|---|---|---|
| 20 | clock_long_low_write_hold | ff_hot | errors 0, wl_end_to_clk_ns 1.416 | passes |
| 20 | clock_long_low_search | ff_hot | match_errors 0 | passes |

## 5. Bounds

The bounds below follow from the runs above.

| Bound | Value | From |
|---|---|---|
| Least CLK high | 2.375 ns | write_hold at ss_cold -40 and 125 C, search at ss_cold and ff_hot |
| Greatest CLK high | 14 ns | M2 droop within 120 mV at ff_hot, MATCH reads correctly through 20 ns of CLK high |
| Greatest CLK high, ML droop included | 14 ns | the droop row's figure, ML and M2, within 120 mV at ff_hot |
| Least CLK low | 1 ns | write_hold and search at ss_cold -40 and 125 C, 1.0 ns input setup |
| Greatest CLK low | at least 20 ns | write_hold and search at ff_hot |
