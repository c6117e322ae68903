# abecam datasheet

abecam is a 16-word by 16-bit binary content-addressable memory macro for the
fully associative TLB of an application processor, on IHP SG13G2 with sg13_lv
devices. It works from 1.08 to 1.32 V and from -40 to 125 C and is searched
at 200 MHz. A search compares KEY with every stored word in one clock cycle
and returns one MATCH bit a word. A write stores DIN into the word addressed
by A3 to A0.

Each word follows the decoupled match-line scheme of "Improve CAM Power
Efficiency Using Decoupled Match Line Scheme" (Chang, Liao, Ruan), section 3.
Bits 3:0 form a NAND chain of XNOR cells ending in node M1, and bits 15:4 a
NOR block of XOR cells on node M2. No cell touches the match line ML. M2 is
evaluated only when segment 1 matches, so most words spend no charge on their
match lines in a search. ML falls only when M1 has fallen and M2 is still
high when the late-evaluate signal EVL, timed by a replica of the M2
discharge, opens the discharge stack. A skewed inverter and a static latch
turn ML into MATCH.

Figures in this datasheet name the run that made them and say whether they
come from the extracted layout, the schematic or the model. The word row and
the pair of rows that tiles the array are drawn, DRC and LVS clean, and every
transistor figure simulates the extracted pair. The periphery (clock buffer,
search-line drivers, row decoder, write drivers) is simulated as schematics
with junction areas.

## 1. Block diagram

The macro contains the blocks below.

```
 KEY[15:0] ---->[sl_driver x16]----> SL/SLB ----------------+
 DIN[15:0], WE ->[write_driver x16]-> BL/BLB -------------+  |
 A[3:0], WE --->[row_decoder]------> WL[15:0] -------+    |  |
 CLK ---------->[pre_driver]-------> PRE, LCK, WLP --+    |  |
                                                      v    v  v
   cam_word x16:  [4 x cam_xnor, chain to M1]--+
                                               +-[ml_ctrl: precharge, EVL
                  [12 x cam_xor, NOR on M2]----+  replica, ML discharge]
                                                        |
                                                    [ml_sense]--> MATCH[w]
```

## 2. Pins

The macro has the pins below. Buses are written bit by bit in SPICE (KEY0
to KEY15).

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | low for precharge, high for evaluation |
| KEY[15:0] | input | search key |
| WE | input | high for a write cycle |
| A[3:0] | input | word to write |
| DIN[15:0] | input | data to write |
| MATCH[15:0] | output | one bit a word, high when the word equals KEY |

## 3. Operation

Inputs are applied while CLK is low. When CLK rises, a search cycle (WE low)
compares KEY with all 16 words, and MATCH, driving 5 fF, is valid 2.2 ns
after the rising edge until the next rising edge. A write cycle (WE high)
writes DIN into the addressed word during a self-timed word-line pulse that
ends before CLK falls; MATCH is not defined after a write cycle. The macro samples nothing on
CLK falling, so inputs may change at the falling edge. The match latch powers
up in either state and MATCH is defined from the first search.

## 4. Timing

The timing parameters are listed below for the whole supply and temperature
range. Each comes from the run named beside it, on the extracted pair. The
sign-off run is that of commit 45de1e4 (section 5).

| Parameter | Min | Max | Unit | Run |
|---|---|---|---|---|
| KEY, WE, A, DIN setup to CLK rising | 1.0 | | ns | sign-off run, wsearch and cshare benches, inputs at the limit |
| KEY, WE, A, DIN hold after CLK falling | 0 | | ns | sign-off run, write_hold bench, inputs switching at CLK falling |
| CLK rising to MATCH valid, MATCH into 5 fF | | 2.2 | ns | sign-off run, delay bench (match_valid_ns), 1.723 ns worst; race, write_hold and wsearch read MATCH at 2.2 ns with 0 errors |
| Match delay, CLK rising to the later of the hit ML and the one-bit-miss M2 at VDD/2 | | 1.5 | ns | sign-off run, match_delay row, 1.127 ns at ss, 1.08 V, 125 C; match_delay_samples row, 1.181 ns |
| CLK high time | 2.5 | 20 | ns | doc/records/clock.md, 20 ns the longest tried |
| CLK low time | 1.0 | none found | ns | doc/records/clock.md, 20 ns tried |

Every bench runs CLK at 5.0 ns (200 MHz) with 50 ps edges through 50 ohm,
and shorter periods are not characterised. MATCH valid is measured on the
hit word of the delay bench as its MATCH crossing VDD/2 with 5 fF on each
MATCH (output routing and one flip-flop input). It was 1.648 and 1.665 ns
at ss, 1.08 V, 125 and -40 C, and at most 1.723 ns over the 80 mismatch
samples of match_delay_samples (-40 C, sample 9), so the 2.2 ns bound leaves
0.477 ns over the worst run. A larger load on MATCH delays it, and no other
load is characterised. The sequencer's SDC budgets the 2.2 ns bound.

The clock record (doc/records/clock.md, made at commit bed6ea3 on the
extracted pair) sweeps the high and low times without mismatch at ss,
1.08 V, -40 and 125 C and at ff, 1.32 V, 125 C, and runs each bound again
with 40 mismatch samples. A write sets the least CLK high time. At 2.375 ns
of CLK high the word-line pulse ended 0.242 ns before CLK fell at ss,
1.08 V, 125 C, which is under the 0.3 ns that the write_hold_slow_wl_end row
holds, although the written bits were right. At 2.5 ns it ended 0.367 ns
before, and at least 0.323 ns before over the 40 samples, 23 ps above the
0.3 ns. A search alone passes with 1.5 ns of CLK high. With CLK held high
for 20 ns at ff, 1.32 V, 125 C, the held M2 fell 53.5 mV, and at most
61.8 mV over the 40 samples, and every MATCH read correctly. No longer high
time was run, so 20 ns is given as the greatest. The least low time is the
1.0 ns setup of the inputs, because M2 and the replica recharge within it
at ss, 1.08 V, both ends of temperature, in every sample. No upper bound on
the low time was found, because a 20 ns precharge at ff, 1.32 V, 125 C
keeps every line and MATCH.

## 5. Characteristics

The tables below are signoff's spec/table.md from `signoff run` of
signoff/abecam.toml, signoff/cam_pair.toml and signoff/cam_word.toml on a
clean clone of commit 45de1e4, which gave SIGNOFF PASS on each. Each row
gives the worst value over its corners and samples and where it was found.
Every transistor row simulates the extracted pair with the periphery as
schematics. signoff words such a row "on the schematic" because the
periphery is not drawn. The model's two rows (model match delay and the
NOR-type comparison) carry the same wording because the model bench runs
the blocks on transistors, but their figures are the model's. The rows that
say only "met" come from the logic or the flow. Mismatch is simulated with
40 fixed-seed samples where a row asks for it (charge_sharing, race_hold,
race_fall, write_search and the project's own rows match_delay_samples,
race_match_errors, evl_lead, cshare_match_errors,
delay_samples_match_errors and droop_samples).

The macro configuration gave the rows below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro writes a pattern and searches it; wrong match bits, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| whole macro writes a pattern and searches it; wrong match bits, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| words times segment cases (miss-miss, miss-match, match-miss, match-match) that the searches reach | at least 64 | 64 | word cases | tt | 64 | 64 | met on the schematic |
| energy per search, random keys at 200 MHz, 1.2 V, 27 C, transistors | at most 2 | 1.6971 | pJ | tt | 1.6971 | 1.6971 | met on the schematic |
| precharge release to the match line crossing VDD/2, slow corner at 1.08 V, both ends of temperature, extracted | at most 1.5 | 1.1275 | ns | ss_cold temp=125 | 1.127 | 1.1275 | met on the schematic |
| least match line level in the worst charge-sharing pattern, fast corner at 125 C, both supply ends, extracted | at least 0.75 | 0.97651 | VDD | ff_hot vdd=1.08 sample 12 | 0.97651 | 0.97875 | met on the schematic |
| least level of a line that must hold high in the race pattern, until the latch samples | at least 0.75 | 0.97988 | VDD | fs_hot sample 37 | 0.97988 | 0.98213 | met on the schematic |
| level of a line that must fall in the race pattern, when the latch samples | at most 0.25 | 0.041651 | VDD | ff_hot sample 3 | 0.0020527 | 0.041651 | met on the schematic |
| droop of a held-high line over 10 ns of evaluation, fast corner, 1.32 V, 125 C, extracted | at most 120 | 45.832 | mV | ff_hot | 45.832 | 45.832 | met on the schematic |
| write then search of the critical word, slow corner, 1.08 V, -40 C, transistors | at most 0 | 0 | errors | ss_cold sample 1 | 0 | 0 | met on the schematic |
| model match delay against transistors at the same corner, parameters from that corner's block runs | at most 15 | 1.746 | % | sf_cold | 0.165 | 1.746 | met on the schematic |
| full checkerboard and walking-one sequence on the model, self-checking bench | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| one checkerboard and inverse pass, sequencer in Verilator through d_cosim, transistor array, typical | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| routed sequencer, sg13g2_stdcell, stock flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.248 | ns | tt | 0.248 | 0.248 | met |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.153 | ns | tt | 0.153 | 0.153 | met |
| match delay, slow corner, extracted | at most 1 | 1.1275 | ns | ss_cold temp=125 | 1.127 | 1.1275 | missed on the schematic (stretch) |
| model search energy of a word against a NOR-type word of the same cells | at most 35 | 56.7 | % | ff_hot | 54.94 | 56.7 | missed on the schematic (stretch) |
| one search per key column that the lookup never changes, each hitting only the word that holds that one-bit change | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| back-to-back writes and a search with inputs switching at CLK falling; wrong stored bits and MATCH readings | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| back-to-back writes and a search with inputs switching at CLK falling, slow corner at both ends of temperature | at most 0 | 0 | errors | ss_cold temp=-40 | 0 | 0 | met on the schematic |
| word-line pulse end at VDD/2 to CLK falling at the pin, both writes | at least 0.3 | 1.0064 | ns | sf_cold | 1.0064 | 1.3968 | met on the schematic |
| word-line pulse end at VDD/2 to CLK falling at the pin, both writes, slow corner at both ends of temperature | at least 0.3 | 0.36707 | ns | ss_cold temp=125 | 0.36707 | 0.61466 | met on the schematic |
| word-line pulse width at VDD/2, both writes, fast corner | at least 0.5 | 0.64165 | ns | ff_hot | 0.64165 | 0.64165 | met on the schematic |
| whole macro writes a pattern and searches it; wrong match bits, slow corner at 125 C | at most 0 | 0 | bits | ss_cold temp=125 | 0 | 0 | met on the schematic |
| match delay in every mismatch sample, slow corner at 1.08 V, both ends of temperature, extracted | at most 1.5 | 1.1812 | ns | ss_cold temp=-40 sample 35 | 1.0699 | 1.1812 | met on the schematic |
| wrong MATCH bits of the hit and the one-bit-miss word in the race runs, read 2.2 ns after CLK rises and before the next rise | at most 0 | 0 | errors | tt sample 1 | 0 | 0 | met on the schematic |
| EVL rising at VDD/2 after the far-end one-bit-miss M2 passes 0.35 V, so N4 opens only once N3 is off, in the race runs | at least 0 | 0.018346 | ns | ff_hot sample 16 | 0.018346 | 0.17495 | met on the schematic |
| wrong MATCH bits of the charge-sharing and the hit word in the charge-sharing runs, fast corner at 125 C, both supply ends | at most 0 | 0 | errors | ff_hot vdd=1.08 sample 1 | 0 | 0 | met on the schematic |
| wrong MATCH bits of the hit and the one-bit-miss word in the delay runs, slow corner at 1.08 V, both ends of temperature | at most 0 | 0 | errors | ss_cold temp=-40 | 0 | 0 | met on the schematic |
| wrong MATCH bits in the delay runs with mismatch, slow corner at 1.08 V, both ends of temperature | at most 0 | 0 | errors | ss_cold temp=-40 sample 1 | 0 | 0 | met on the schematic |
| droop of a held-high line over 10 ns of evaluation in every mismatch sample, fast corner, 1.32 V, 125 C, extracted | at most 120 | 48.158 | mV | ff_hot sample 11 | 43.999 | 48.158 | met on the schematic |

The drawn pair alone gave the row below, after zero DRC errors in both
KLayout decks and an LVS match for the pair and for the array of eight
pairs.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| droop of a held-high line of the drawn pair over 10 ns of evaluation, extracted | at most 120 | 45.832 | mV | ff_hot | 37.819 | 45.832 | met |

The drawn word alone gave the row below, after zero DRC errors in both
KLayout decks and an LVS match.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| droop of a held-high line of the drawn word over 10 ns of evaluation, extracted | at most 120 | 45.953 | mV | ff_hot | 37.802 | 45.953 | met |

Two stretch rows are missed and gate nothing, and signoff/pending lists
them. The match delay at ss, 1.08 V, 125 C is 1.127 ns against the 1.0 ns
stretch, and a decoupled word draws 54.9 to 56.7 % of the energy of a
NOR-type word of the same cells against 35 % (section 8).

The search energy of 1.697 pJ is for random entries and random keys (the
energy bench, 16 searches after 2 warm-up searches). No search of that bench
hits any word, and 10 of its 256 word comparisons match in segment 1
(python/abecam/plan.py). A search in which a word hits also charges that
word's chain, its M2 path and its match line, so it draws more than this
figure. At tt the energy
bench gave 1.372, 1.697 and 2.058 pJ at 1.08, 1.2 and 1.32 V
(doc/records/datasheet.md, made at commit b7b389a on the extracted pair).
The specification's 2 pJ limit is given at 1.2 V, and at 1.32 V the energy
is above it.

Over the 200 race runs of the same sign-off run, the late-evaluate signal
EVL rose 18 to 175 ps after the one-bit-miss M2 passed 0.35 V (row evl_lead,
least at ff_hot, sample 16), so N4 opened only once N3 was off. In the same
runs the latch closed at least 0.253 ns (LCK falling) and at least 0.181 ns
(the word's own LCKB rising) before a hit ML rose through VDD/2 in
precharge, both at ff_hot, sample 28.

## 6. Area

The array is tiled from the drawn pair, two word rows mirrored about their
shared VSS rail, and eight pairs stacked so that neighbouring pairs meet
mirrored about VDD. The boundaries are given below, from the layout scripts
(README section 2). signoff's area_um2 figures of the same run are larger
(cam_word 718.8, cam_pair 1395.8 and cam_array 8065.5 um2), because they
include the NWell that reaches across the VDD edge. The periphery is not
drawn.

| Cell | Boundary (um) | Area (um2) |
|---|---|---|
| bit cell | 4.00 x 5.70 | 22.8 |
| cam_word | 82.68 x 5.70 | 471 |
| cam_pair | 82.68 x 11.40 | 943 |
| cam_array | 82.68 x 91.20 | 7540 |

The picture below shows the pair as drawn by layout/cam_pair.py
(doc/cam_pair.png, made by `make picture`).

![cam_pair](cam_pair.png)

## 7. Plots

The plots below are made by `make plots` (python/plots.py) from
doc/records/datasheet.md, which `make record-datasheet` wrote at commit
b7b389a on the extracted pair. The match delay is swept over supply and
temperature at tt and ss and the search energy over supply at tt, without
mismatch, and the race levels are those of 40 mismatch samples at each of
the five corners. The dashed lines are the limits, 1.5 ns, 2 pJ at 1.2 V,
and 0.75 and 0.25 VDD.

![match delay](plots/match_delay.png)

![search energy](plots/search_energy.png)

![race levels](plots/race_margin.png)

## 8. Model

model/abecam_model.sv is a real-number SystemVerilog model of the macro.
It writes and searches as the macro does, with the 1.0 ns input setup, and
gives MATCH after the modelled delay. The match delay is the sum of its
stages, from CLK rising at the pin to the later of the hit ML and the
one-bit-miss M2 crossing VDD/2:

    t_match = T_CLK + T_CHAIN + T_M1 + max(T_RM + T_EVL + T_ML, T_M2)

The search energy is the sum of the charges drawn from VDD:

    E = VDD (Q_SL n_toggle + Q_CLK + 16 Q_WORD + Q_CHAIN n_seg1
             + C_M2 VDD n_seg2_miss + Q_ML n_hit + Q_LATCH n_held)

where n_toggle counts the key bits that change, n_seg1 the words whose
segment 1 matches, n_seg2_miss those of them whose segment 2 misses, n_hit
the words that match whole, and n_held the words whose MATCH was high from
the search before. The model bench (python/model_bench.py) measures each
parameter at each corner from short ngspice runs of the blocks, listed
below, runs the model with them in Icarus, and runs the delay pattern of the
delay bench on the transistors at the same corner.

| Parameter | Meaning | Block run |
|---|---|---|
| T_CLK | CLK pin to PRE at VDD/2 | pre_driver with the PRE and LCK load of 16 words (benches/model_clock.sp) |
| T_CHAIN, T_M1 | PRE to M1, M1 to M1B | one word of the extracted pair, PRE and LCK with the clock buffer's edges (benches/model_word.sp), hit after a miss |
| T_RM, T_EVL, T_ML | M1B to RM, RM to EVL, EVL to ML | the same run |
| T_M2 | M1B to the far-end one-bit-miss M2 | the same run, far-end bit missing |
| T_SENSE | ML to MATCH | the same run |
| Q_SL | charge of one search-line toggle | sl_driver with the SL and SLB load of 16 words (benches/model_lines.sp) |
| Q_CLK | clock buffer, PRE and LCK, each cycle | the pre_driver run |
| Q_WORD, Q_CHAIN, Q_ML, Q_LATCH | word per cycle, segment-1 match, hit, held MATCH | the word run, one cycle of each case |
| C_M2 | capacitance of M2 | one word of the extracted pair, a known charge drawn from the floating M2 (benches/model_m2.sp) |

The model bench of the sign-off run of commit 45de1e4 (section 5) gave the
agreement below, on the extracted pair. The error is the model's match delay
against the transistors' delay pattern at the same corner, and its limit is
15 %.

| Corner | Model (ns) | Transistors (ns) | Error (%) | Model search energy (pJ) |
|---|---|---|---|---|
| tt | 0.678 | 0.686 | 1.11 | 1.397 |
| ss_cold | 1.108 | 1.127 | 1.66 | 1.121 |
| ff_hot | 0.535 | 0.536 | 0.17 | 1.764 |
| sf_cold | 0.916 | 0.932 | 1.75 | 1.131 |
| fs_hot | 0.872 | 0.873 | 0.17 | 1.136 |

At tt the model gives 1.397 pJ a search for the entries and keys of the
energy bench, against 1.697 pJ from the transistors in the energy bench of
the same run, 17.7 % low. No row holds the model's energy to a limit. The
parameters measured in that run are listed below (delays in ns, charges in
fC, C_M2 in fF). Each column holds for its own corner alone, because the
model is fitted at each corner.

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| VDD (V) | 1.2 | 1.08 | 1.32 | 1.08 | 1.08 |
| T_CLK | 0.080 | 0.117 | 0.062 | 0.095 | 0.101 |
| T_CHAIN | 0.153 | 0.237 | 0.125 | 0.208 | 0.194 |
| T_M1 | 0.072 | 0.129 | 0.048 | 0.092 | 0.100 |
| T_M2 | 0.192 | 0.309 | 0.152 | 0.266 | 0.231 |
| T_RM | 0.267 | 0.452 | 0.210 | 0.420 | 0.316 |
| T_EVL | 0.064 | 0.079 | 0.064 | 0.026 | 0.113 |
| T_ML | 0.043 | 0.095 | 0.026 | 0.074 | 0.048 |
| T_SENSE | 0.304 | 0.535 | 0.204 | 0.375 | 0.392 |
| Q_SL | 72.0 | 64.4 | 80.9 | 64.9 | 64.8 |
| Q_CLK | 423 | 377 | 483 | 381 | 382 |
| Q_WORD | 5.02 | 4.69 | 6.26 | 4.62 | 4.64 |
| Q_CHAIN | 137.6 | 114.9 | 171.3 | 118.4 | 125.1 |
| Q_ML | 25.0 | 25.2 | 24.2 | 24.9 | 21.2 |
| Q_LATCH | 8.56 | 8.03 | 9.44 | 7.90 | 7.66 |
| C_M2 | 23.0 | 23.1 | 23.0 | 23.1 | 23.1 |

The model also compares one word for random keys with a NOR-type word of
the same 16 cells on one match line. The NOR-type word's search lines are
reset in every precharge, as in section 3.1 of the source paper, so every
column charges one line in every search, and its match line (16/12 of M2)
falls in every missing search. The table below gives both words at tt, in
fJ a search. The decoupled word draws 55.4 % of the NOR-type word, against
the 35 % of the stretch row (54.9 to 56.7 % over the corners).

| Component | Decoupled word | NOR-type word |
|---|---|---|
| search lines | 43.2 | 86.4 |
| clock and precharge | 31.7 | 31.7 |
| match lines and word | 18.4 | 50.3 |
| total | 93.3 | 168.4 |

The search lines set the ratio. A decoupled word toggles half its columns in
a random search, and the NOR-type word charges all of them, so the two words
differ by a factor of two there, and the clock share is the same in both.

## 9. Production test

rtl/abecam_bist.sv is the self-test sequencer, synthesisable
SystemVerilog for sg13g2_stdcell. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | input | the macro's CLK; every register works on the falling edge |
| rst_n | input | asynchronous reset, active low |
| test_en | input | runs the sequence while high; low returns to idle and clears the flags |
| match[15:0] | input | MATCH of the macro |
| key[15:0], din[15:0], we, addr[3:0] | output | macro inputs, launched on CLK falling |
| pass | output | the whole sequence passed |
| fail | output | a search gave a wrong MATCH vector; set together with fail_idx |
| fail_idx[3:0] | output | lowest word of the first wrong MATCH vector |
| cb_done | output | the checkerboard and inverse checkerboard have passed |

On each CLK falling edge the sequencer registers MATCH from the search that
has just ended, compares the MATCH registered at the edge before with its
expected vector, and launches the next step. A failure stops the sequence
one step after the failing search. The steps are listed below, one a cycle.

| Steps | Operation | Entries or keys |
|---|---|---|
| 0 to 15 | write | word w: 0xAAAA if w is even, 0x5555 if odd |
| 16, 17 | search | 0xAAAA, 0x5555 |
| 18 to 33 | write | inverse: word w: 0x5555 if even, 0xAAAA if odd |
| 34, 35 | search | 0x5555, 0xAAAA |
| 36 to 51 | write | walking one: word w holds 1 << w |
| 52 to 67 | search | 1 << s for s = 0 to 15 |

The bist bench (python/bist_bench.py, benches/bist_tb.sv) runs the whole
sequence on the model in Icarus and checks every step, every MATCH vector
and the flags. The sequence takes 69 cycles from the first launch to PASS,
and CB_DONE rises in cycle 37. In its own copy of the model the bench
plants a MATCH bit stuck at 0 in word 5, then in word 12, and a dead array;
each must raise FAIL with FAIL_IDX 5, 12 and 0, and never PASS or CB_DONE.
The reset test (benches/bist_reset_tb.sv) counts the output bits that are
unknown after reset. The results of the sign-off run of commit 45de1e4
are listed below.

| Check | Run | Result |
|---|---|---|
| whole sequence on the model | bist bench | 0 failures, PASS in cycle 69, CB_DONE in cycle 37 |
| stuck MATCH in words 5 and 12, dead array | bist bench | each caught |
| unknown outputs after reset | bist bench, Icarus | 0 |
| checkerboard pair on the extracted macro at tt | cosim bench, Verilator through d_cosim | 0 wrong MATCH bits in 4 searches, CB_DONE at 195.06 ns, FAIL low |
| routed block, sg13g2_stdcell | flow bench, stock OpenROAD flow | 0 route violations |
| worst setup slack, slow and fast corners, 5 % derate | flow bench | 0.248 ns |
| worst hold slack, slow and fast corners, 5 % derate | flow bench | 0.153 ns |

The co-simulation runs 197 ns (39.4 cycles) of the whole macro and took
2259 s on one thread. At the four captures every MATCH bit stood at least
0.50 VDD from the VDD/2 threshold. The routed block holds 656 cells with 91
flip-flops in a core of 16,166 um2. Its SDC (flow/constraint.sdc) budgets
MATCH at 2.2 ns after CLK rises, the datasheet's bound, against at most
1.723 ns measured on the extracted pair by the delay bench with MATCH into
5 fF (section 4), and times the
macro inputs for 1.0 ns of setup before CLK rises and no hold after CLK
falls.

## 10. Checks that do not apply

No block of the macro is a feedback amplifier or a self-biased circuit, so
no stability or start-up figure applies. The macro has no analog output
whose noise would be a figure, so no noise estimate is given. The macro has
no trim, and every margin is reported untrimmed.
