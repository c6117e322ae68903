# abecam

abecam is a 16-word by 16-bit binary content-addressable memory macro for
the fully associative TLB of an application processor. It is built on IHP
SG13G2 with sg13_lv devices and works from 1.08 to 1.32 V and from -40 to
125 C, searched at 200 MHz.

Each word uses the decoupled match-line scheme of "Improve CAM Power
Efficiency Using Decoupled Match Line Scheme" (Chang, Liao, Ruan), section 3.
Bits 3:0 form a NAND chain of XNOR cells that ends in node M1, and bits 15:4
a NOR block of XOR cells on node M2. No cell touches the match line ML. ML
falls only when M1 has fallen and M2 is still high when the late-evaluate
signal EVL, timed by a replica of the M2 discharge, opens N4. A skewed
inverter and a static latch turn ML into MATCH.

## 1. Block diagram

The macro is built from the blocks below, one subcircuit a file in cells/.

```
 KEY[15:0] ---->[sl_driver x16]----> SL/SLB ----------------+
 DIN[15:0], WE ->[write_driver x16]-> BL/BLB -------------+  |
 A[3:0], WE --->[row_decoder]------> WL[15:0] -------+    |  |
 CLK ---------->[pre_driver]-------> PRE, LCK, WLP --+    |  |
                                                      v    v  v
   cam_word x16:  [4 x cam_xnor, chain to M1]--+
                                               +-[ml_ctrl: P1-P4, N1-N4,
                  [12 x cam_xor, NOR on M2]----+  M1 inverter, RM replica, EVL]
                                                        |
                                                    [ml_sense]--> MATCH[w]
```

| Block | Function |
|---|---|
| cam_xnor | 6T storage, transmission-gate XNOR compare, chain device |
| cam_xor | 6T storage, transmission-gate XOR compare, M2 pull-down |
| ml_ctrl | precharge P1 to P3, chain foot N1, M1 inverter, tail N2, discharge N4 and N3, restore P4, RM replica and EVL inverter |
| ml_sense | skewed sense inverter with keeper, static match latch |
| cam_word | one word with its estimated wire loads |
| sl_driver | tapered KEY to SL and SLB drivers |
| pre_driver | clock buffer for PRE and the latch clock LCK, self-timed word-line pulse WLP |
| row_decoder | static predecode and 16 word-line gates with WE and WLP |
| write_driver | DIN and WE to BL and BLB |
| cam_array, abecam | 16 words, and the macro with its periphery |

## 2. Results

The table below is signoff's spec/table.md from `signoff run
signoff/abecam.toml` in `.ci/run` on a clean clone of commit da53e3d. Every
figure comes from the schematic, with junction areas and estimated wire
loads; none comes from an extracted layout, because cam_word is not drawn
yet, although the specification gives match delay, charge sharing and droop
on the extracted layout. Rows marked not measured have no bench yet and are
listed in signoff/pending. The final verdict of that run was SIGNOFF OPEN,
which is not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro writes a pattern and searches it; wrong match bits, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| whole macro writes a pattern and searches it; wrong match bits, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| words times segment cases (miss-miss, miss-match, match-miss, match-match) that the searches reach | at least 64 | 64 | word cases | tt | 64 | 64 | met on the schematic |
| energy per search, random keys at 200 MHz, 1.2 V, 27 C, transistors | at most 2 | 0.87601 | pJ | tt | 0.87601 | 0.87601 | met on the schematic |
| precharge release to the match line crossing VDD/2, slow corner at 1.08 V, both ends of temperature, extracted | at most 1.5 | 1.3888 | ns | ss_cold temp=125 | 1.358 | 1.3888 | met on the schematic |
| least match line level in the worst charge-sharing pattern, fast corner at 125 C, both supply ends, extracted | at least 0.75 | 0.99764 | VDD | ff_hot vdd=1.32 sample 39 | 0.99764 | 0.99822 | met on the schematic |
| least level of a line that must hold high in the race pattern, until the latch samples | at least 0.75 | 0.97951 | VDD | fs_hot sample 8 | 0.97951 | 0.98721 | met on the schematic |
| level of a line that must fall in the race pattern, when the latch samples | at most 0.25 | 0.00024561 | VDD | ff_hot sample 31 | 3.8675e-05 | 0.00024561 | met on the schematic |
| droop of a held-high line over 10 ns of evaluation, fast corner, 1.32 V, 125 C, extracted | at most 120 | 24.527 | mV | ff_hot | 24.527 | 24.527 | met on the schematic |
| write then search of the critical word, slow corner, 1.08 V, -40 C, transistors | at most 0 | 0 | errors | ss_cold sample 1 | 0 | 0 | met on the schematic |
| model match delay against transistors at the same corner, parameters from that corner's block runs | at most 15 |  | % |  |  |  | not measured |
| full checkerboard and walking-one sequence on the model, self-checking bench | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  | outputs |  |  |  | not measured |
| one checkerboard and inverse pass, sequencer in Verilator through d_cosim, transistor array, typical | at most 0 |  | failures |  |  |  | not measured |
| routed sequencer, sg13g2_stdcell, stock flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| match delay, slow corner, extracted | at most 1 | 1.3888 | ns | ss_cold temp=125 | 1.358 | 1.3888 | missed on the schematic (stretch) |
| model search energy of a word against a NOR-type word of the same cells | at most 35 |  | % |  |  |  | not measured (stretch) |
| one search per key column that the lookup never changes, each hitting only the word that holds that one-bit change | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| back-to-back writes with inputs switching at CLK falling, then a search; wrong stored bits and match outcomes | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| word-line pulse end at VDD/2 to CLK falling at the pin, both writes | at least 0.3 | 0.59656 | ns | ss_cold | 0.59656 | 1.2095 | met on the schematic |

## 3. Setup

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT,
python3 with pytest, and `signoff`, the sign-off command, which is a
required tool. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

The lookup on the whole macro at tt is run with

    signoff sim signoff/abecam.toml lookup --corner tt --samples 0

and the tests with

    make test

`make sim-BENCH CORNER=ss_cold` runs one bench at one corner, `make decks`
writes the generated whole-macro decks again, and `make signoff` runs every
check. `.ci/run` does all of this from a clean clone.

## 4. Ports

The macro has the ports below. Buses are written bit by bit in SPICE.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | low for precharge, high for evaluation, 200 MHz |
| KEY0 to KEY15 | input | search key |
| WE | input | write cycle |
| A0 to A3 | input | word to write |
| DIN0 to DIN15 | input | data to write |
| MATCH0 to MATCH15 | output | one bit a word, high on a hit |

Inputs are set up 1.0 ns before CLK rises and need no hold time after CLK
falls, because the word-line pulse ends before CLK falls and the match latch
closes from an early tap of the clock buffer. MATCH is valid from 2.2 ns
after CLK rises until the next rising edge. A write cycle writes the
addressed word during the word-line pulse, and its MATCH is not defined.

## 5. Benches

Every bench is a plain ngspice deck in benches/. The short benches simulate
the critical word, the one farthest from the drivers, beside a second word,
with the real drivers and the capacitive loads of the other 14 words
(benches/column_rig.sp). The whole-macro decks lookup, energy and columns
are written by python/make_decks.py from the plans in python/abecam/plan.py,
and python/post_match.py reads their match vectors.

The table below gives each bench, its content and its run time per
simulation in the same run, on one ngspice thread each, with all of CI on
8 cores taking 23 minutes.

| Bench | Content | Runs | Seconds a run |
|---|---|---|---|
| lookup | whole macro, 16 writes and 4 searches, 100 ns | 5 corners | 412 to 489 |
| energy | whole macro preloaded by .ic, 2 warm-up and 16 random searches | tt | 351 |
| columns | whole macro preloaded by .ic, 15 searches of the fixed key columns | tt | 315 |
| delay | hit word and far-end one-bit miss, from CLK rising at the pin | ss_cold, -40 and 125 C | 21 to 22 |
| race | hit word and far-end one-bit miss, held and falling lines | 5 corners, 40 samples | 15 to 24 |
| cshare | charge-sharing word after a bit-3 miss, key at the setup limit | ff_hot, 1.08 and 1.32 V, 40 samples | 15 to 20 |
| droop | hit M2 and segment-1-miss ML held for 10 ns | ff_hot | 13 |
| wsearch | write of all 16 bits, then one search with a hit and a miss | ss_cold, 40 samples | 21 to 25 |
| write_hold | two writes with inputs switching at CLK falling, then a search | tt, ss_cold, ff_hot, sf_cold | 18 to 21 |

The delay and race benches run one deck, benches/search.sp. The race bench
also prints the least ML level of the one-bit-miss word, the
times at which its M2 falls below 0.35 V and its EVL rises, and their
difference, which was 20 to 211 ps over the 200 runs. The cshare bench
prints the least M1 level against an estimate of the M1 inverter's trip.
The project's own rows key_columns, write_hold and write_hold_wl_end are
defined in signoff/abecam.toml.

## 6. Open items

Every part not built yet and every row not met is listed with its reason in
signoff/pending, which CI prints. The cam_word layout is not drawn yet, so
every figure above comes from the schematic with estimated wire loads,
including the rows that the specification gives on the extracted layout.
Design failures met so far are described in doc/failures/, and the design
review of the plan is in doc/design_review.rst.
