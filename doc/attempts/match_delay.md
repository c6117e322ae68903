# match_delay

The row asks for at most 1.5 ns from CLK rising at the pin to the later of
the hit ML and the one-bit-miss M2 crossing VDD/2, at ss, 1.08 V, at -40 C
and 125 C, on the extracted word. Before the word was drawn, the schematic
was taken to at most 1.25 ns so that the extraction has 0.25 ns. The stretch
row asks for 1.0 ns and gates nothing. Each attempt below was run with
`signoff sim signoff/abecam.toml delay --corner ss_cold --samples 0 --at
temp=-40,125`.

| Attempt | Circuit | -40 C (ns) | 125 C (ns) | Result |
|---|---|---|---|---|
| 0 | four-stage clock buffer (CLK, CKB, LCK, PRB, PRE), schematic | 1.358 | 1.389 | 1.5 met, 1.25 missed |
| 1 | two-stage buffer: CKB drives LCK and a skewed PRE inverter (12 um PMOS, 3 um NMOS), schematic | 1.053 | 1.085 | 1.25 met, stretch missed |
| 2 | attempt 1 with 0.30 um XOR pull-downs and replica copies, schematic (doc/records/pulldown.md) | 0.977 | 1.005 | stretch missed |
| 3 | attempt 1 with 0.50 um XOR pull-downs and replica copies, schematic (doc/records/pulldown.md) | 0.910 | 0.932 | stretch met, not taken |

Attempt 0 spent 0.40 ns in the clock buffer at -40 C. In attempt 1 the
latch clock and PRE are both two stages from the pin, and PRE falls slower
than LCK, so the latch still closes before P3 lifts a hit ML (the race bench
prints that lead as close_to_ml_rise_ns, 0.18 ns at ff_hot).

Attempt 3 meets the stretch, but wider pull-downs speed up M2 more than the
replica, whose fixed gate load XRC stays, and the lead of EVL over the
one-bit-miss M2 falls from 0.129 ns to 0.064 ns at ss, 125 C. The race
guard at ff_hot under mismatch was 20 ps at 0.20 um, so attempt 3 was not
taken into the design. The design keeps 0.20 um pull-downs.

On the extracted word the row was met, with less margin than the schematic
promised, and each attempt below was run the same way on the extraction.

| Attempt | Layout | -40 C (ns) | 125 C (ns) | EVL lead ff_hot (ns) | Result |
|---|---|---|---|---|---|
| 4 | first drawn row, Metal3 tracks 0.5 um apart, TAIL between RM and M2 | 1.865 | 1.866 | | missed |
| 5 | TAIL apart, RM and M2 1.0 um apart on Metal3 | 2.160 | 1.485 | -0.033 | missed at -40 C |
| 6 | M2 and RM on Metal4 with a shield, short M2 risers, PRE inverter 18 um for the extracted PRE load | 1.444 | 1.462 | 0.003 | met |
| 7 | attempt 6 with 3.69 um bit cells, row 76 um | 1.358 | 1.380 | -0.020 | met, not taken |
| 8 | attempt 7 with XRC 2.25 um wide | 1.512 | 1.538 | 0.062 | missed |
| 9 | attempt 6 with the PRE column of ml_ctrl moved away from ML (droop attempt 5) | 1.455 | 1.472 | 0.007 | met |

The drawn row is about twice as long as the first estimate, so M2 carries
about 18 fF and TAIL 25 fF against 8 and 7 fF, and the replica carries the
same wire. The lead of EVL over the one-bit-miss M2 costs match delay one
for one, so attempt 6 left 38 ps of match delay, and attempt 9, which
carries about 1 fF more PRE wire a word, leaves 28 ps. Mismatch takes the
lead below zero in 22 of the 200 race runs of attempt 9, where P4 holds the
line.
Attempts 7 and 8 show that a shorter row buys about 80 ps, which a replica
load between the two would turn into lead. They were run outside the
design tree and are not taken yet.

## Row tile at the 4.0 um pitch

In the row tile RM and RMX are drawn copies of M2 and TAIL, with an off
replica drain in every XOR cell, so the replica in ml_ctrl holds only its
active devices. The attempts below were first run on the schematic of
ml_ctrl with the estimated wire loads of the tile (13 fF on M2 and RM, 11 fF
on TAIL and RMX) in scratch copies of cam_word, with the race bench at
ss_cold (-40 and 125 C), ff_hot and sf_cold and no mismatch. The lead is
evl_after_m2_ns, EVL at VDD/2 after the one-bit-miss M2 passes 0.35 V.

| Attempt | Replica and EVL gate, schematic | -40 C (ns) | 125 C (ns) | Lead ff_hot (ps) | Lead sf_cold (ps) | Result |
|---|---|---|---|---|---|---|
| 10 | exact copy: one 0.30/0.13 pull-down, XRN2 as N2, EVL inverter 0.80/0.30 | 1.083 | 1.072 | 3 | 57 | lead near zero at 1.32 V |
| 11 | pull-down as two series pairs of 0.30/0.13, EVL inverter 1.20/0.30 | 1.141 | 1.128 | 31 | | 172 ps of lead at ss_cold |
| 12 | attempt 11 with the inverter's pull-up gated by M1 instead of RM | 0.981 | 1.042 | 27 | -15 | lead negative when cold |
| 13 | both pull-ups, EVN 2.40, EVP 0.60 (RM), EVQ 0.15 (M1) | 1.019 | 1.060 | 25 | 15 | sf_cold short |
| 14 | attempt 13 with EVP 1.00, an RM keeper 0.15/0.26 gated by EVL, N2 0.80, N3 and N4 0.90 | 1.044 | 1.056 | 39 | 70 | taken |
| 15 | attempt 14 with N2 and XRN2 1.00, M1 inverter 0.45/0.45, keeper length 0.20 | 1.017 | 1.026 | 42 | 77 | drawn |

Three other variants were run and dropped. A three-stage EVL path put the
trip in a lightly loaded first stage, but its weak pull-up let RM fall to
30 mV before EVL rose (1.331 and 1.409 ns). A pull-down or XRN2 copy with
the same W/L at twice the length is stronger than the original when cold,
so RM ran 35 to 71 ps ahead of M2 at ss_cold and sf_cold and the lead went
to -100 ps. XRN2 as two series pairs of 1.00 um cost 80 ps through the load
on M1B, and a pull-down of three series triples 32 ps.

With the single inverter of attempts 10 and 11 the trip rises with the
supply, so the lead is small at 1.32 V and large at 1.08 V (a spread of
150 ps over the crossings). A pull-up gated by M1 is fully on at the trip,
which then follows the NMOS threshold and falls with temperature. Attempt
13 mixes the two, and the keeper of attempt 14 delays RM by a share of its
fall, more where the PMOS is fast (sf), which is where the mixed gate leads
least.

The attempts below were run on the extracted word with `signoff sim
signoff/abecam.toml race --corner CORNER --samples 0` (and `--at
temp=125`), at the commit named.

| Attempt | Layout or circuit, extracted | -40 C (ns) | 125 C (ns) | Lead ff_hot (ps) | Lead sf_cold (ps) | Droop (mV) | Result |
|---|---|---|---|---|---|---|---|
| 16 | first drawn ml_ctrl of attempt 15 (0b9c561) | 1.239 | 1.239 | 21 | 47 | 40.9 | leads short |
| 17 | RM column away from RMX and TAIL, PRE column moved, PRE track lifted off M1 (04128b4) | 1.239 | 1.240 | 31 | 62 | 40.5 | met |
| 18 | attempt 17 with EVQ beside the M1 inverter, which shortens M1 | 1.205 | 1.207 | 33 | 68 | | met |
| 19 | attempt 18 with M1 inverter 0.90/0.45, N2 and XRN2 1.40 | 1.112 | 1.110 | 28 | 58 | | leads short |
| 20 | attempt 19 with keeper length 0.16 (910a1c3) | 1.125 | 1.127 | 40 | 78 | 40.5 | taken |

In attempts 16 and 17 M1 crossed the cell to EVQ beside the PRE track
(1.12 fF before the track was lifted, 0.72 fF after). In attempt 17 PRE
lifted M1 0.11 V above VDD at ss, 125 C, so the chain started from higher
and M1B rose 140 ps later than on the schematic
(doc/failures/pre-m1-coupling.md). The
M1 inverter of attempt 19 trips near 0.45 VDD, which leaves 0.53 VDD to the
charge-sharing level of M1 at ff_hot (cshare bench on the schematic).

The spot checks below are the first 8 fixed-seed samples of `signoff sim
signoff/abecam.toml race --corner CORNER --samples 8` on the extracted word
of attempts 17 and 20 (lead in ps, match delay in ns).

| Attempt | Corner | Lead mean | Lead sigma | Lead least | Match delay mean | Match delay sigma | Match delay most |
|---|---|---|---|---|---|---|---|
| 17 | ff_hot | 27 | 12 | 17 | 0.580 | 0.007 | 0.596 |
| 17 | sf_cold | 56 | 34 | 25 | 1.005 | 0.017 | 1.044 |
| 17 | ss_cold, 125 C | 94 | 34 | 64 | 1.232 | 0.020 | 1.279 |
| 20 | ff_hot | 37 | 12 | 28 | 0.532 | 0.007 | 0.543 |
| 20 | sf_cold | 76 | 34 | 46 | 0.922 | 0.018 | 0.954 |
| 20 | ss_cold, 125 C | 108 | 34 | 76 | 1.117 | 0.019 | 1.152 |

The spread of the lead is mostly the one-bit-miss M2 itself (sigma 24 to
27 ps of its 0.35 V crossing at sf_cold and ss_cold, 125 C), which the
replica cannot follow. On the schematic the replica and EVL devices set
most of the spread of the hit path: with their mismatch switched off the
sigma of the match delay at ss, 125 C fell from 24 to 6 ps, and the
series-parallel pull-down, XRN2, the EVL gate and the M1 inverter each
gave 5 to 9 ps of it.

Over the supply and temperature crossings of attempt 20 (every process at
1.08 and 1.32 V, -40 and 125 C, extracted, no mismatch) the lead runs from
26 ps (sf, 1.32 V, -40 C) to 110 ps (ss, 1.08 V, 125 C).
