# bench cost record

Made at commit 2fc7857 on the extracted cam_word, two rows of the schematic
cam_pair (cells/cam_pair.sp), with the periphery as schematics. Every run is
`signoff sim` with no mismatch unless a sample count is given, three runs at a
time on a shared 8-core machine. Status: complete.

## 1. Bench structure

Every short bench instantiates one cam_pair, so that the two rows it
simulates are the two rows of one tile of the array. The rows are listed
below.

| Bench | Deck | Row X0 | Row X1 |
|---|---|---|---|
| race, delay | search.sp | hit word A5C3 | one-bit-miss word 25C3 (bit 15) |
| cshare | cshare.sp | charge-sharing word A5C3 (bit 0 misses) | hit word A5C2 |
| droop | droop.sp | A5C3, fully matching in the second evaluation | 25C3, segment-1 miss in the first evaluation, far-end miss in the second |
| wsearch | wsearch.sp | address 0, written with A5C3 | address 1, 25C3 |
| write_hold | write_hold.sp | word A, address 0 | word B, address 1 |

One pair cannot hold both droop readings of architecture.md section 5 at once.
The M2 of a fully matching word must sit beside an M2 that falls, which needs
segment 1 of the neighbour to match, while the held ML needs a word whose
segment 1 misses. The droop deck therefore runs two 10 ns evaluations with
one precharge between them. The first holds the ML of X1 after a bit-3 miss
with segment 2 matching. The second holds the M2 of X0 while the far-end miss
of X1 pulls its M2 down beside it. A second pair would cost about half the
devices again and would need the column rig to give up two of its 14 loaded
words, while the second evaluation costs 12.6 ns of simulated time that runs
mostly at the largest step.

Held lines are held from CLK rising until the latch of their own word has
closed, when its LCKB has risen (lckb_after_lck_ns, 66 ps after LCK at
ff_hot and 172 ps at ss_cold). Falling lines are still read as LCK falls.
The race bench also prints lckb_to_ml_rise_ns, the time from the hit word's
LCKB rising to its ML rising in precharge, beside close_to_ml_rise_ns.

The match latches start as the previous search left them. Left free, a latch
powered up in either state, and the state changed with the linear solver. At
ff_hot a latch that starts high kicks HIT and ML as it opens, which moved the
droop deck's ML reading by 8 mV. The droop deck's previous search therefore
hits X1 (key 25C3), so that the held ML sees that kick, and every other deck
starts with both latches low after a miss.

Nets inside a word are probed by their extracted names (xpair.x0.xb0_d,
xpair.x1.xctrl_evl). signoff renames a schematic path only below an instance
of a listed cell, and cam_word sits inside the pair, so xpair.x0.xb0.d is not
found on the present leaf. A scratch configuration that lists cam_pair itself
as the extracted leaf, made from two rows of build/gds/cam_word.gds mirrored
about VSS, ran the race deck with the same names.

## 2. Cost measures

The changes that make the short benches cheaper are listed below. Every bench
still simulates the same blocks through the same 50 ohm sources.

| Deck | Before | After |
|---|---|---|
| search.sp | `.tran 5p 7.5n`, Sparse | `.tran 10p 6.5n`, KLU, trtol=1, noopiter, start 1.0 ns later |
| cshare.sp | `.tran 5p 7.5n`, Sparse | `.tran 10p 7.5n`, KLU, trtol=1, noopiter |
| droop.sp | `.tran 20p 25.2n`, Sparse | `.tran 20p 25.2n 0 50p`, KLU, noopiter |
| wsearch.sp | `.tran 10p 12.5n`, Sparse | `.tran 20p 12.5n`, KLU, noopiter |
| write_hold.sp | `.tran 20p 17.5n`, Sparse | `.tran 20p 17.5n`, KLU, noopiter |

The direct operating point never converged in these decks and always fell
back to gmin stepping, so noopiter saves about 100 Newton iterations a run.
KLU factors the extracted rows faster than Sparse and gave the same figures
once the latches were set. The search deck spent its first 1.25 ns on a
precharge that the operating point already holds, so its run now starts
1.0 ns after CLK fell, with the key still launched 1.25 ns before CLK rises.
The charge-sharing deck keeps its start, because its emptied chain nodes
float from the start of the run until the key arrives. The column rig, the
saved nodes and every corner and sample count are unchanged.

## 3. Figures before and after

The table below compares the figures of the rows at each point, before
(commit fd42cae, the pair structure with the landed solver settings) and
after (commit 2fc7857). Every other printed figure was compared as well.

| Bench | Point | Figures, before / after |
|---|---|---|
| race | tt | hold_min_frac 0.94221 / 0.94247, fall_max_frac 0.01143 / 0.01172, match_delay_ns 0.88434 / 0.88482, evl_after_m2_ns 0.04673 / 0.04668, match_errors 0 / 0 |
| race | ss_cold | hold_min_frac 0.94323 / 0.94340, fall_max_frac 0.00853 / 0.00827, match_delay_ns 1.4548 / 1.4550, evl_after_m2_ns 0.16367 / 0.16348, match_errors 0 / 0 |
| race | ff_hot | hold_min_frac 0.93860 / 0.93861, fall_max_frac 0.03314 / 0.03342, match_delay_ns 0.69137 / 0.69169, evl_after_m2_ns 0.00709 / 0.00688, match_errors 0 / 0 |
| race | sf_cold | hold_min_frac 0.94415 / 0.94433, fall_max_frac 0.01087 / 0.01127, match_delay_ns 1.1618 / 1.1626, evl_after_m2_ns 0.07245 / 0.07238, match_errors 0 / 0 |
| race | fs_hot | hold_min_frac 0.93986 / 0.94000, fall_max_frac 0.00906 / 0.00938, match_delay_ns 1.1209 / 1.1215, evl_after_m2_ns 0.10113 / 0.10114, match_errors 0 / 0 |
| delay | ss_cold, -40 C | match_delay_ns 1.4548 / 1.4550, match_errors 0 / 0 |
| delay | ss_cold, 125 C | match_delay_ns 1.4722 / 1.4725, match_errors 0 / 0 |
| cshare | ff_hot, 1.08 V | ml_min_frac 0.95717 / 0.95724, cs_m1_margin_frac 0.58464 / 0.58354, match_errors 0 / 0 |
| cshare | ff_hot, 1.32 V | ml_min_frac 0.95748 / 0.95746, cs_m1_margin_frac 0.58691 / 0.58801, match_errors 0 / 0 |
| droop | ff_hot | droop_mv 106.39 / 106.40 (M2), ml_droop_mv 44.96 / 45.07 |
| droop, cam_word | tt | droop_mv 75.99 / 75.94 (M2), ml_droop_mv 34.04 / 33.89 |
| droop, cam_word | ss_cold | droop_mv 65.66 / 65.81 (M2), ml_droop_mv 38.38 / 38.06 |
| wsearch | ss_cold | errors 0 / 0, close_min_frac 0.99439 / 0.99438, written_min_frac 1 / 1 |
| write_hold | tt, ff_hot, sf_cold, ss_cold at -40 and 125 C | errors 0 / 0, wl_end_to_clk_ns and wl_width_ns equal to the fifth digit |

Every figure stayed within 1 % of its value except those that sit near zero,
which were held to an absolute tolerance instead:

- Levels of falling lines at the close (hit_ml_close, miss_m2_close and
  fall_max_frac) moved by at most 0.75 mV, or 0.0007 VDD, against a tolerance
  of 0.001 VDD. The tolerance is twice the move that the 5 ps reference itself
  shows against 2 ps steps (0.6 mV at ff_hot), and 0.4 % of the 0.25 VDD limit
  of race_fall.
- The lead of EVL over the one-bit-miss M2 (evl_after_m2_ns) moved by at
  most 0.21 ps against a tolerance of 1 ps. That is a third of 1 % of the
  spread the lead takes over the race runs (-33 to 254 ps).
- Levels of a settled low output or an off device (MATCH of a missing word,
  wl1_max_frac, miss_m1b_max, the word line at CLK falling) moved by at most
  0.2 mV against a tolerance of 1 mV, because they are read as bits at VDD/2
  or are leakage levels of microvolts.

The pair structure and the set latches moved no figure of race, delay,
cshare, wsearch or write_hold by more than 1 % against the landed decks of
commit 0120b86, apart from a word-line level of 0.00001 VDD in write_hold. In the droop deck the ML reading moved from 48.01 to 44.96 mV
at ff_hot, from 32.72 to 38.38 mV at ss_cold and from 34.31 to 34.04 mV at tt,
because it now follows a search that hit its word and no longer depends on the
latch state that the operating point chose. droop_mv, which the M2 reading
sets at every corner, moved by at most 0.82 %.

## 4. Run time

One race run at ff_hot, the landed deck (commit 0120b86) against the deck of
commit 2fc7857, was timed in turn on the same machine with

    farm-bench -n 5 --warmup 1 --timeout 900 --vs "sh -c 'cd ../before && exec ngspice -b run.sp > fb.log 2>&1'" -- sh -c 'exec ngspice -b run.sp > fb.log 2>&1'

in copies of the two runs' folders. The medians of its CPU time are given
below.

| Deck | CPU seconds, median of 5 | Ratio |
|---|---|---|
| landed | 25.11 | 1 |
| 2fc7857 | 13.69 | 0.539 |

The ngspice time of every point of the run sets, three runs at a time, is
listed below. signoff adds about 1.5 s a run for the deck and the netlist.

| Bench | Points | Landed (s) | 2fc7857 (s) |
|---|---|---|---|
| race | 5 corners | 23.3 to 38.7 | 12.3 to 14.5 |
| delay | ss_cold at -40 and 125 C | 25.6 to 34.2 | 12.0 to 13.4 |
| cshare | ff_hot at 1.08 and 1.32 V | 23.9 to 24.9 | 12.8 to 13.9 |
| droop | ff_hot (abecam); tt, ss_cold, ff_hot (cam_word) | 12.5 to 17.9, one evaluation | 12.6 to 14.4, two evaluations |
| wsearch | ss_cold | 35.3 | 14.3 |
| write_hold | 5 points of its rows | 21.4 to 28.1 | 20.5 to 25.9 |

## 5. Core-minutes of a CI run

The estimate below takes the per-run times of README section 6 (eight runs at
a time) and scales each short bench by its ratio in section 4. It counts the
runs of the new rows: 80 delay runs for match_delay_samples and 40 droop runs
for droop_samples. The rows on MATCH errors reuse the runs of race, cshare and
delay; a planning run with 2 samples made the same 20 runs with and without
them.

| Bench | Runs before | Runs after | Seconds a run (landed) | Ratio | Core-minutes before | Core-minutes after |
|---|---|---|---|---|---|---|
| race | 200 | 200 | 41.5 | 0.54 | 138.3 | 74.7 |
| cshare | 80 | 80 | 28 | 0.55 | 37.3 | 20.5 |
| wsearch | 40 | 40 | 47 | 0.41 | 31.3 | 12.8 |
| delay | 2 | 82 | 41 | 0.43 | 1.4 | 24.1 |
| droop | 1 | 41 | 15 | 0.89 | 0.2 | 9.1 |
| droop, cam_word | 3 | 3 | 15 | 0.93 | 0.8 | 0.7 |
| write_hold | 5 | 5 | 35 | 0.96 | 2.9 | 2.8 |
| model | 5 | 5 | 62 | 0.76 | 5.2 | 3.9 |
| lookup | 6 | 6 | 523.5 | 1 | 52.4 | 52.4 |
| energy, columns | 2 | 2 | 423 | 1 | 14.1 | 14.1 |
| cosim | 1 | 1 | 1155 | 1 | 19.2 | 19.2 |
| flow | 1 | 1 | 123 | 1 | 2.0 | 2.0 |
| faults | 4 | 4 | 215 in all | 0.6 | 3.6 | 2.1 |
| total | | | | | 309 | 239 |

The model ratio assumes that half of its 62 s is the delay pattern of
search.sp. The estimate is 239 core-minutes against the budget of 240, of
which the two new rows take 32. On 8 cores that is about 30 minutes of
simulation, with cosim (19 minutes) the longest single run, against 50
minutes. Every short bench takes 12 to 26 s at one corner here, and under
45 s at eight runs at a time if the landed README times are a guide (the
landed race took 24 to 59 s there against 23 to 39 s here). The clean-clone
run of commit e587ab5 on a loaded machine measured 555 ngspice core-minutes,
about 1.8 times the landed column above, so the real figure must be read from
the core-minutes that .ci/run now prints at the end of each signoff run.

## 6. Mismatch runs

The new rows were run with their samples on the benches of commit 2fc7857.

| Row | Limit | Result |
|---|---|---|
| match_delay_samples | at most 1.5 ns | missed: 12 of 40 samples over at 125 C (worst 1.572 ns, sample 14, mean 1.476 ns, sigma 39 ps), 6 of 40 at -40 C (worst 1.565 ns, mean 1.459 ns, sigma 43 ps) |
| delay_match_errors, delay_samples_match_errors | at most 0 | met, 0 errors in 82 runs |
| droop_samples | at most 120 mV | met, worst 116.28 mV (sample 31), 103.4 to 116.3 mV |
| race_match_errors | at most 0 | met, 0 errors in 200 runs |
| cshare_match_errors | at most 0 | met, 0 errors in 80 runs |

The locked rows gave the figures of the clean-clone run of commit e587ab5 on
these benches: charge_sharing 0.9551 VDD (ff_hot, 1.08 V, sample 33),
race_hold 0.9369 VDD (ff_hot, sample 16) and race_fall 0.0407 VDD (ff_hot,
sample 10). The EVL lead over the 200 race runs was -33 to 254 ps, negative
in 22 of them (18 at ff_hot, 3 at sf_cold, 1 at tt), as before.

## 7. The pair as the leaf

A scratch configuration listed cam_pair as the extracted leaf, drawn as two
rows of build/gds/cam_word.gds mirrored about their shared VSS rail with no
shield between the two M2 tracks (4.47 fF between them in its extraction).
It is not the project's drawn pair and only shows that the benches run with
cam_pair listed and see the coupling between the rows. Each bench ran at one
point with no mismatch, and the figures are listed below.

| Bench | Point | Figures on the unshielded scratch pair |
|---|---|---|
| race | ff_hot | hold_min_frac 0.7518 (the hit M2 at 0.992 V), fall_max_frac 0.0392, match_errors 0 |
| cshare | ff_hot, 1.32 V | ml_min_frac 0.9606, match_errors 0 |
| droop | ff_hot | droop_mv 349.4 (M2), ml_droop_mv 44.9 |
| wsearch | ss_cold | errors 0 |
| write_hold | ss_cold, 125 C | errors 0, wl_end_to_clk_ns 0.469 |

## 8. Commands

The run sets of sections 3 and 4 were made with, for each bench and point,

    signoff sim signoff/abecam.toml BENCH --corner CORNER [--at temp=T | --at vdd=V] --samples 0 --out build/SET/NAME -j 1
    signoff sim signoff/cam_word.toml droop --corner CORNER --samples 0 --out build/SET/NAME -j 1

and the mismatch runs of section 6 with

    signoff sim signoff/abecam.toml delay droop --out build/samples_dd -j 3
    signoff sim signoff/abecam.toml race cshare --out build/samples_rc -j 3

and the planning runs of section 5 with `signoff sim CONFIG race cshare delay
--samples 2 -j 3`, once on signoff/abecam.toml and once on a copy without the
four rows on MATCH errors.
