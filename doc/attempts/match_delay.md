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
