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
| cam_word | one word row, drawn by layout/cam_word.py and simulated from its extraction |
| sl_driver | tapered KEY to SL and SLB drivers |
| pre_driver | clock buffer for PRE and the latch clock LCK, self-timed word-line pulse WLP |
| row_decoder | static predecode and 16 word-line gates with WE and WLP |
| write_driver | DIN and WE to BL and BLB |
| cam_array, abecam | 16 words, and the macro with its periphery |

## 2. Drawn word

cam_word is drawn by layout/cam_word.py, a klayout.db script that draws the
cells in layout/bit_cells.py, layout/ml_ctrl.py and layout/ml_sense.py and
tiles them into one row, written to build/gds/cam_word.gds. The GDS is built
by `make layout` and never committed. From left to right the row holds
ml_sense, ml_ctrl, bits 3 to 0 (the NAND chain, bit 3 next to M1) and bits 4
to 15 (the NOR block, bit 15 at the far end), with an end cell that ties the
shield. The picture below (doc/cam_word.png, made by `make picture` from the
GDS) shows the row.

![cam_word](doc/cam_word.png)

The row is 6.0 um high and 102.7 um long. signoff's cam_word.area_um2 is
680 um2, so the 16 rows of the array take about 10,900 um2 before the
periphery. The bit cells are 5.40 um wide, twice the first estimate, because
the storage pair, the compare pair and the stacks to the row tracks sit side
by side. SL, SLB, BL and BLB cross the row on Metal2 at the bit pitch, and the
word line runs in GatPoly from edge to edge, with its contact in each XOR
cell. Every cell carries substrate and well ties under its rails, so no
device is more than 3 um from a tie.

The tracks along the row are listed below.

| Net | Layer | Height (um) | Span |
|---|---|---|---|
| FOOT | Metal3 | 1.05 | ml_ctrl to bit 0 |
| M2 | Metal4 | 0.65 | ml_ctrl to bit 15 |
| VSS shield | Metal4 | 1.65 | ml_ctrl to the end cell |
| RM | Metal4 | 2.65 | ml_ctrl to bit 15 |
| TAIL | Metal3 | 5.05 | ml_ctrl to bit 15 |

RM is the replica's copy of the M2 wire: the same metal, length and spacing,
with the shield between them, so that its extracted load follows M2 at every
corner. Its twelve off drains, its pull-down copy and its N2 copy are drawn
in ml_ctrl as the real devices are. TAIL falls by a full swing in every
segment-1 hit, so it runs far from M2 and RM (doc/failures/tail-coupling.md).
`signoff extract signoff/abecam.toml cam_word` gives M2 17.6 fF, RM
13.9 fF plus the gate load XRC, and TAIL 25.3 fF, as the sums of the
extracted capacitors on each net. cells/cam_word.sp holds the devices exactly as drawn, with no
wire estimate, and is the schematic that LVS compares.

signoff/cam_word.toml judges the drawn row as an analog block: zero errors
in both KLayout decks, an LVS match, and its droop row on the extracted
row. signoff/abecam.toml gives cam_word its layout with parasitics "c", so
every bench of the macro simulates the extracted word. The loads of the 14
words that the short benches do not simulate (benches/column_rig.sp) are the
device charge of one word plus the line's capacitance in the extracted word.

## 3. Results

The tables below are signoff's spec/table.md from `signoff run
signoff/abecam.toml` and `signoff run signoff/cam_word.toml` in `.ci/run` on
a clean clone of commit 942b169, which took 42 minutes on 8 cores. Every
figure of a transistor row comes from the extracted cam_word (parasitics
"c") with the periphery (pre_driver, row_decoder, sl_driver, write_driver)
as schematics with their junction areas; signoff words this as "on the
schematic" because the periphery is not drawn. Rows marked not measured have
no bench yet and are listed in signoff/pending. The final verdict of both
runs was SIGNOFF OPEN, which is not a sign-off.

The macro configuration gave the rows below.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro writes a pattern and searches it; wrong match bits, typical corner alone | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| whole macro writes a pattern and searches it; wrong match bits, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| words times segment cases (miss-miss, miss-match, match-miss, match-match) that the searches reach | at least 64 | 64 | word cases | tt | 64 | 64 | met on the schematic |
| energy per search, random keys at 200 MHz, 1.2 V, 27 C, transistors | at most 2 | 1.3642 | pJ | tt | 1.3642 | 1.3642 | met on the schematic |
| precharge release to the match line crossing VDD/2, slow corner at 1.08 V, both ends of temperature, extracted | at most 1.5 | 1.4616 | ns | ss_cold temp=125 | 1.4435 | 1.4616 | met on the schematic |
| least match line level in the worst charge-sharing pattern, fast corner at 125 C, both supply ends, extracted | at least 0.75 | 0.92066 | VDD | ff_hot vdd=1.08 sample 23 | 0.92066 | 0.9284 | met on the schematic |
| least level of a line that must hold high in the race pattern, until the latch samples | at least 0.75 | 0.93971 | VDD | ff_hot sample 16 | 0.93971 | 0.9472 | met on the schematic |
| level of a line that must fall in the race pattern, when the latch samples | at most 0.25 | 0.025864 | VDD | ff_hot sample 10 | 0.00024726 | 0.025864 | met on the schematic |
| droop of a held-high line over 10 ns of evaluation, fast corner, 1.32 V, 125 C, extracted | at most 120 | 135.79 | mV | ff_hot | 135.79 | 135.79 | missed on the schematic |
| write then search of the critical word, slow corner, 1.08 V, -40 C, transistors | at most 0 | 0 | errors | ss_cold sample 1 | 0 | 0 | met on the schematic |
| model match delay against transistors at the same corner, parameters from that corner's block runs | at most 15 |  | % |  |  |  | not measured |
| full checkerboard and walking-one sequence on the model, self-checking bench | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  | outputs |  |  |  | not measured |
| one checkerboard and inverse pass, sequencer in Verilator through d_cosim, transistor array, typical | at most 0 |  | failures |  |  |  | not measured |
| routed sequencer, sg13g2_stdcell, stock flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| match delay, slow corner, extracted | at most 1 | 1.4616 | ns | ss_cold temp=125 | 1.4435 | 1.4616 | missed on the schematic (stretch) |
| model search energy of a word against a NOR-type word of the same cells | at most 35 |  | % |  |  |  | not measured (stretch) |
| one search per key column that the lookup never changes, each hitting only the word that holds that one-bit change | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| back-to-back writes and a search with inputs switching at CLK falling; wrong stored bits and MATCH readings | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| back-to-back writes and a search with inputs switching at CLK falling, slow corner at both ends of temperature | at most 0 | 0 | errors | ss_cold temp=-40 | 0 | 0 | met on the schematic |
| word-line pulse end at VDD/2 to CLK falling at the pin, both writes | at least 0.3 | 1.0941 | ns | sf_cold | 1.0941 | 1.4163 | met on the schematic |
| word-line pulse end at VDD/2 to CLK falling at the pin, both writes, slow corner at both ends of temperature | at least 0.3 | 0.46725 | ns | ss_cold temp=125 | 0.46725 | 0.75809 | met on the schematic |
| word-line pulse width at VDD/2, both writes, fast corner | at least 0.5 | 0.65095 | ns | ff_hot | 0.65095 | 0.65095 | met on the schematic |
| whole macro writes a pattern and searches it; wrong match bits, slow corner at 125 C | at most 0 | 0 | bits | ss_cold temp=125 | 0 | 0 | met on the schematic |

The drawn word alone gave the row below, after zero DRC errors in both KLayout decks and an LVS match.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| droop of a held-high line of the drawn word over 10 ns of evaluation, extracted | at most 120 | 135.79 | mV | ff_hot | 102.22 | 135.79 | missed |

## 4. Setup

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, a
Python with the klayout module ($PYTHON_EXE), python3 with venv, make, and
`signoff`, the sign-off command, which is a required tool. Only a last line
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
configurations, and `make record-pulldown` and `make record-crossings` make
the records under doc/records/, which are too long for CI.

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
closes from an early tap of the clock buffer. MATCH is valid from 2.2 ns
after CLK rises until the next rising edge. A write cycle writes the
addressed word during the word-line pulse, and its MATCH is not defined.

## 6. Benches

Every bench is a plain ngspice deck in benches/. The short benches simulate
the critical word, the one farthest from the drivers, beside a second word,
with the real drivers and the capacitive loads of the other 14 words
(benches/column_rig.sp). The whole-macro decks lookup, energy and columns
are written by python/make_decks.py from the plans in python/abecam/plan.py,
and python/post_match.py reads their match vectors. Every bench that prints
a match reads MATCH 2.2 ns after CLK rises and just before the next rise.

The table below gives each bench, its content and its run time per
simulation, on one ngspice thread each, with eight runs at a time.

| Bench | Content | Runs | Seconds a run |
|---|---|---|---|
| lookup | whole macro, 16 writes and 4 searches, 100 ns | 5 corners and ss at 125 C | 510 to 653 |
| energy | whole macro preloaded by .ic, 2 warm-up and 16 random searches | tt | 476 |
| columns | whole macro preloaded by .ic, 15 searches of the fixed key columns | tt | 423 |
| delay | hit word and far-end one-bit miss, from CLK rising at the pin | ss_cold, -40 and 125 C | 32 to 42 |
| race | hit word and far-end one-bit miss, held and falling lines | 5 corners, 40 samples | 23 to 63 |
| cshare | charge-sharing word after a bit-3 miss, key at the setup limit | ff_hot, 1.08 and 1.32 V, 40 samples | 26 to 43 |
| droop | hit M2 and segment-1-miss ML held for 10 ns | ff_hot (abecam); tt, ss_cold, ff_hot (cam_word) | 14 to 19 |
| wsearch | write of all 16 bits at the setup limit, then one search with a hit and a miss | ss_cold, 40 samples | 30 to 43 |
| write_hold | two writes and a search with inputs switching at CLK falling | tt, ff_hot, sf_cold, ss_cold at -40 and 125 C | 25 to 34 |

The delay and race benches run one deck, benches/search.sp. The race bench
also prints the times at which the one-bit-miss M2 falls below 0.35 V and
its EVL rises, and their difference. Over the 200 race runs of the
clean-clone run above, on the extracted word, that lead was -37 to 246 ps. In 27 runs (21 of the 40 samples at ff_hot, 4
at sf_cold and 2 at tt) N4 opened before M2 had passed 0.35 V, and P4 held
the one-bit-miss ML at 0.94 VDD or more, so at those points the race rows
hold with P4 as their guard. A slower replica would cost match delay, which
has 38 ps left, so the lead waits for a shorter row. The race bench also
prints the time from the latch closing to the hit ML rising in precharge,
at least 0.19 ns. The cshare bench prints the least M1 level against an
estimate of the M1 inverter's trip. The write_hold bench ends with a search
whose key switches at CLK falling after a hit, and prints the word-line
pulse width. The project's own rows key_columns, write_hold,
write_hold_slow, write_hold_wl_end, write_hold_slow_wl_end,
write_hold_wl_width and lookup_slow_hot are defined in signoff/abecam.toml.

## 7. Open items

Every part not built yet and every row not met is listed with its reason in
signoff/pending, which CI prints. The droop row is missed on the extracted
word (doc/attempts/droop.md). The model, the self-test sequencer with its
flow and co-simulation, two of the four planted faults and the datasheet are
not built yet. Design failures met so far are described in doc/failures/,
the attempts at missed rows in doc/attempts/, the records made outside CI in
doc/records/, and the design review in doc/design_review.rst.
