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

RESULTS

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

BENCHES

## 6. Open items

Every part not built yet and every row not met is listed with its reason in
signoff/pending, which CI prints. The cam_word layout is not drawn yet, so
every figure above comes from the schematic with estimated wire loads,
including the rows that the specification gives on the extracted layout.
Design failures met so far are described in doc/failures/, and the design
review of the plan is in doc/design_review.rst.
