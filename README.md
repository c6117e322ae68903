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

doc/datasheet.md is the datasheet of the macro: its pins, timing, results at
every corner, area, model and production test.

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
| ml_ctrl | precharge P1 to P3, chain foot N1, M1 inverter, tail N2, discharge N4 and N3, restore P4, replica pull-down and EVL gate |
| ml_sense | skewed sense inverter with keeper, static match latch |
| cam_word | one word row, the drawn tile of the array |
| cam_pair | two rows mirrored about their shared VSS rail, simulated from its extraction |
| sl_driver | tapered KEY to SL and SLB drivers |
| pre_driver | clock buffer for PRE and the latch clock LCK, self-timed word-line pulse WLP |
| row_decoder | static predecode and 16 word-line gates with WE and WLP |
| write_driver | DIN and WE to BL and BLB |
| cam_array, abecam | eight pairs, and the macro with its periphery |

## 2. Drawn tile

The word row is the tile of the array. layout/cam_word.py draws the cells of
layout/bit_cells.py, layout/ml_ctrl.py and layout/ml_sense.py and tiles them
into one row, layout/cam_pair.py mirrors two rows about their shared VSS rail,
and layout/cam_array.py stacks eight pairs, so that neighbouring pairs meet
mirrored about VDD. `make layout` writes the three GDS files under build/gds/;
they are never committed. From left to right a row holds ml_sense, ml_ctrl,
bits 3 to 0 (the NAND chain, bit 3 next to M1), bits 4 to 15 (the NOR block,
bit 15 at the far end) and an end cell with the supply straps. The picture
below (doc/cam_pair.png, made by `make picture`) shows the pair.

![cam_pair](doc/cam_pair.png)

The rails, the substrate and well ties, NWell and the implant bands are
centred on the row edges, so that a mirrored row overlaps them exactly. The
end cell carries Metal2 VDD and VSS straps from edge to edge, which join the
rails of every row. The row is 5.70 um high and 82.68 um long, and both bit
cells are 4.00 um wide. The boundary areas are given below (signoff's
area_um2 figures are larger, because they include the NWell that reaches
across the VDD edge).

| Cell | Boundary (um) | Area (um2) |
|---|---|---|
| bit cell | 4.00 x 5.70 | 22.8 |
| cam_word | 82.68 x 5.70 | 471 |
| cam_pair | 82.68 x 11.40 | 943 |
| cam_array | 82.68 x 91.20 | 7540 |

Each cell draws its piece of every track along the row, so the tracks form by
abutment. The word line is a Metal1 strap contacted to the access gates in
every bit cell, so no poly run is longer than one cell.

| Net | Layer | Height (um) | Span |
|---|---|---|---|
| VSS shield | Metal4 | 0.00, 1.56, 3.12 | whole row, tied in the end cell |
| M2 | Metal4 | 0.78 | ml_ctrl to bit 15 |
| RM | Metal4 | 2.34 | ml_ctrl to bit 15 |
| FOOT | Metal3 | 1.56 | ml_ctrl to bit 0 |
| TAIL | Metal3 | 3.72 | ml_ctrl to bit 15 |
| RMX | Metal3 | 5.28 | ml_ctrl to the end cell |
| WL | Metal1 | 0.29 to 0.45 | bit cells |

The shield on the VSS edge lies between the M2 tracks of a pair. RM and RMX
are the replica's copies of M2 and TAIL: every XOR cell carries an off copy
of its pull-down (XRD) on them, drawn as the pull-down is drawn, and the end
cell trims RMX to TAIL's load with Metal2 and Metal3 fingers. The active
replica in ml_ctrl is four 0.30/0.13 pull-downs, two in series twice, into
RMX, which a copy of N2 pulls down. The TAIL and RMX risers run beside BL and
BLB, at least 0.6 um from every search line. `signoff extract
signoff/cam_pair.toml cam_pair` gives, as sums of the extracted capacitors of
one row, the values below.

| Net or pair of nets | Capacitance (fF) |
|---|---|
| M2 | 18.34 |
| RM | 19.15 |
| TAIL | 17.39 |
| RMX | 18.37 |
| M2 to the other row's M2 | 0.34 |
| M2 to TAIL | 0.26 |
| M2 to RM | 0.05 |
| M2 to all search lines | 0.16 |
| TAIL to all search lines | 0.79 |
| TAIL to RMX | 5.43 |

signoff/cam_pair.toml judges the pair and the array as analog blocks: zero
errors in both KLayout decks and an LVS match for both, so that every
abutment of the 16 rows is checked, and its droop row on the extracted pair.
signoff/cam_word.toml judges the single row in the same way. signoff/abecam.toml
gives cam_pair its layout with parasitics "c", so every bench of the macro
simulates the extracted pair. The loads of the 14 words that the short
benches do not simulate (benches/column_rig.sp) are the charge that one word
of the extracted pair draws from each line, as benches/line_charge.sp prints
it at tt.

## 3. Results

`signoff run` of the three configurations on a clean clone of commit 45de1e4
gave SIGNOFF PASS on each, with every binding row met. Run one after another
on 8 cores, cam_word took 37 s, cam_pair 66 s and abecam 73 minutes.
doc/datasheet.md section 5 holds signoff's tables of that run. Every
transistor row of abecam simulates the extracted pair with the periphery
(pre_driver, row_decoder, sl_driver, write_driver) as schematics with their
junction areas. signoff words this as "on the schematic" because the
periphery is not drawn. Two stretch rows are missed and gate nothing, as
signoff/pending lists them. The match delay at ss is 1.127 ns against
1.0 ns, and a word draws 54.9 to 56.7 % of the energy of a NOR-type word
against 35 %.

The rows of that run are listed below, each with its worst value over the
corners and samples. "Extracted" means the extracted pair with the
periphery as schematics.

| Row | Worst | Limit | Where | Source |
|---|---|---|---|---|
| lookup_typical, lookup, lookup_slow_hot | 0 bits | at most 0 | every corner, ss at 125 C | extracted |
| lookup_cases | 64 word cases | at least 64 | tt | extracted |
| key_columns | 0 bits | at most 0 | tt | extracted |
| search_energy | 1.697 pJ | at most 2 | tt | extracted |
| match_delay | 1.127 ns | at most 1.5 | ss, 125 C | extracted |
| match_delay_samples | 1.181 ns | at most 1.5 | ss, -40 C, sample 35 | extracted, 40 samples |
| charge_sharing | 0.977 VDD | at least 0.75 | ff_hot, 1.08 V, sample 12 | extracted, 40 samples |
| race_hold | 0.980 VDD | at least 0.75 | fs_hot, sample 37 | extracted, 40 samples |
| race_fall | 0.042 VDD | at most 0.25 | ff_hot, sample 3 | extracted, 40 samples |
| evl_lead | 0.018 ns | at least 0 | ff_hot, sample 16 | extracted, 40 samples |
| droop | 45.8 mV | at most 120 | ff_hot | extracted |
| droop_samples | 48.2 mV | at most 120 | ff_hot, sample 11 | extracted, 40 samples |
| race_match_errors | 0 errors | at most 0 | five corners | extracted, 40 samples |
| cshare_match_errors | 0 errors | at most 0 | ff_hot, both supply ends | extracted, 40 samples |
| delay_match_errors | 0 errors | at most 0 | ss, both ends of temperature | extracted |
| delay_samples_match_errors | 0 errors | at most 0 | ss, both ends of temperature | extracted, 40 samples |
| write_search | 0 errors | at most 0 | ss_cold | extracted, 40 samples |
| write_hold, write_hold_slow | 0 errors | at most 0 | every corner, ss at both ends | extracted |
| write_hold_wl_end | 1.006 ns | at least 0.3 | sf_cold | extracted |
| write_hold_slow_wl_end | 0.367 ns | at least 0.3 | ss, 125 C | extracted |
| write_hold_wl_width | 0.642 ns | at least 0.5 | ff_hot | extracted |
| model_delay | 1.75 % | at most 15 | sf_cold | model against extracted |
| bist_model | 0 failures | at most 0 | once | logic on the model |
| bist_reset | 0 outputs | at most 0 | once | logic |
| bist_cosim | 0 failures | at most 0 | tt | logic on the extracted macro |
| bist_route | 0 violations | at most 0 | once | routed logic |
| bist_setup | 0.248 ns | at least 0 | slow and fast, 5 % derate | routed logic |
| bist_hold | 0.153 ns | at least 0 | slow and fast, 5 % derate | routed logic |
| match_delay_stretch | 1.127 ns | at most 1.0, stretch | ss, 125 C | extracted, missed |
| energy_ratio_stretch | 56.7 % | at most 35, stretch | ff_hot | model, missed |
| pair_droop (cam_pair) | 45.8 mV | at most 120 | ff_hot | extracted pair alone |
| word_droop (cam_word) | 46.0 mV | at most 120 | ff_hot | extracted word alone |

## 4. Setup

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, a
Python with the klayout module ($PYTHON_EXE), python3 with venv, make,
Icarus Verilog, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts
under $FLOW_HOME, and `signoff`, the sign-off command, which is a required
tool. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
every failure is on the list in signoff/pending.

The lookup on the whole macro at tt is run with

    make layout && signoff sim signoff/abecam.toml lookup --corner tt --samples 0

and the tests with

    make test

which makes its own venv under build/venv with a pinned pytest, so it runs
with an empty HOME. `.ci/run` calls exactly that command. `make sim-BENCH
CORNER=ss_cold` runs one bench at one corner, `make decks` writes the
generated whole-macro decks again, `make signoff` runs every check of both
configurations, and `make record-pulldown`, `make record-crossings`,
`make record-clock` and `make record-datasheet` make the records under
doc/records/, which are too long for CI. `make plots` draws the datasheet's
plots from those records, and `make datasheet` does all three.

## 5. Ports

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
closes from an early tap of the clock buffer. With each MATCH driving 5 fF,
MATCH is valid from 2.2 ns after CLK rises until the next rising edge. A
larger load delays MATCH, and no other load is characterised. A write cycle
writes the addressed word during the word-line pulse, and its MATCH is not
defined.

## 6. Benches

Every bench is a plain ngspice deck in benches/. The short benches simulate
the critical word, the one farthest from the drivers, beside a second word,
with the real drivers and the capacitive loads of the other 14 words
(benches/column_rig.sp). The whole-macro decks lookup, energy and columns
are written by python/make_decks.py from the plans in python/abecam/plan.py,
and python/post_match.py reads their match vectors. Every bench loads each
MATCH with 5 fF, and every bench that prints a match reads MATCH 2.2 ns
after CLK rises and just before the next rise.

The table below gives each bench, its content and its run time per
simulation in the sign-off run of commit 45de1e4 (section 3), on the
extracted pair, with one ngspice thread a run on 8 cores. The droop times
are those of abecam, and the model time is that of the whole bench at one
corner.

| Bench | Content | Runs | Seconds a run |
|---|---|---|---|
| lookup | whole macro, 16 writes and 4 searches, 100 ns | 5 corners and ss at 125 C | 1082 to 1206 |
| energy | whole macro preloaded by .ic, 2 warm-up and 16 random searches | tt | 941 |
| columns | whole macro preloaded by .ic, 15 searches of the fixed key columns | tt | 849 |
| delay | hit word and far-end one-bit miss, from CLK rising at the pin | ss_cold, -40 and 125 C, nominal and 40 samples | 23 to 41 |
| race | hit word and far-end one-bit miss, held and falling lines | 5 corners, 40 samples | 23 to 34 |
| cshare | charge-sharing word after a bit-3 miss, key at the setup limit | ff_hot, 1.08 and 1.32 V, 40 samples | 26 to 42 |
| droop | segment-1-miss ML, then hit M2 beside a falling M2, each held for 10 ns | ff_hot, nominal and 40 samples (abecam); tt, ss_cold, ff_hot (cam_pair, cam_word) | 26 to 34 |
| wsearch | write of all 16 bits at the setup limit, then one search with a hit and a miss | ss_cold, 40 samples | 32 to 41 |
| write_hold | two writes and a search with inputs switching at CLK falling | tt, ff_hot, sf_cold, ss_cold at -40 and 125 C | 47 to 53 |
| model | block runs, the model in Icarus and the delay pattern on transistors | 5 corners | 175 to 201 |
| bist | the sequencer on the model with planted array faults, and the reset test | once | about 1 |
| cosim | the sequencer in Verilator driving the whole macro, 39.4 cycles | tt | 2259 |
| flow | synthesis, the stock OpenROAD flow and derated slack | once | 284 |

The delay and race benches run one deck, benches/search.sp. It prints the
times at which the one-bit-miss M2 falls below 0.35 V and its EVL rises, and
their difference, which the evl_lead row holds above zero. Over the 200 race
runs of the sign-off run above, EVL rose 18 to 175 ps after M2 had passed
0.35 V, so N4 opened after N3 was off in every run. The match delay leaves
0.372 ns under the 1.5 ns limit at ss, 125 C, and 0.319 ns in the worst
mismatch sample of match_delay_samples. The deck also prints the time from
the latch closing to the hit ML rising at VDD/2 in precharge. Over the race
runs that time was at least 0.253 ns from LCK falling and at least 0.181 ns
from the word's own LCKB rising (ff_hot, sample 28). The cshare bench prints
the least M1 level against an estimate of the M1 inverter's trip. The
write_hold bench ends with a search whose key switches at CLK falling after
a hit, and prints the word-line pulse width. The project's own rows
key_columns, write_hold, write_hold_slow, write_hold_wl_end,
write_hold_slow_wl_end, write_hold_wl_width, lookup_slow_hot,
match_delay_samples, race_match_errors, evl_lead, cshare_match_errors,
delay_match_errors, delay_samples_match_errors and droop_samples are defined
in signoff/abecam.toml.

## 7. Model

model/abecam_model.sv is a real-number SystemVerilog model of the macro. It
writes and searches like the macro, and gives the match delay as the sum of
its stages and the search energy as the sum of its charges, each from a
parameter. The model bench (python/model_bench.py, a command bench of
signoff/abecam.toml) measures the parameters at each corner with short
ngspice runs of the blocks (benches/model_clock.sp, model_word.sp on the
extracted pair, model_m2.sp and model_lines.sp), runs the model with them in
Icarus (benches/model_tb.sv), runs the delay pattern of benches/search.sp on
the transistors at the same corner, and prints the model's error. It also
prints the model's search energy for the keys of the energy bench, and one
word against a NOR-type word of the same cells, component by component. At
one corner it is run with

    make layout && signoff sim signoff/abecam.toml model --corner ss_cold --samples 0

## 8. Production test

rtl/abecam_bist.sv is the self-test sequencer. While TEST_EN is high it
writes a checkerboard, its inverse and a walking one, searches each distinct
entry, and raises PASS, or FAIL together with FAIL_IDX, the first failing
word. CB_DONE rises once the checkerboard pair has passed. It launches
inputs and captures MATCH on CLK falling. Its benches are bist (Icarus, the
whole sequence on the model with planted array faults, and the reset test),
cosim (the sequencer in Verilator through d_cosim driving the extracted
macro through the checkerboard pair at tt) and flow (synthesis and the
stock OpenROAD flow on sg13g2_stdcell, flow/config.mk and flow/constraint.sdc,
with slack at the slow and fast corners under a 5% derate). They are run with

    make sim-bist
    make sim-cosim
    make sim-flow

## 9. Open items

signoff/pending, which CI prints, lists every part not built and every row
not met. No part is unbuilt and every binding row is met, so it holds the
two stretch rows above with their best figures and attempts
(doc/attempts/match_delay.md, doc/attempts/energy_ratio.md), and the design
review findings W6 to W8 (the self-test's single-bit misses, planted extra
hits, and the model at points it was not fitted to), which no bench covers
yet. Design failures met so far are described in doc/failures/, the
attempts at rows in doc/attempts/, the records made outside CI in
doc/records/, and the design review in doc/design_review.rst.
