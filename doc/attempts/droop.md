# droop

The row asks for at most 120 mV of droop on a held-high line over 10 ns of
evaluation at ff_hot, on the extracted word. Since the drawn word, droop is
taken from the line's highest level after precharge release, or from VDD
where that is higher. Each attempt below was run with
`signoff sim signoff/abecam.toml droop --corner ff_hot --samples 0`.

| Attempt | Circuit or layout | Netlist | ML (mV) | M2 (mV) | Result |
|---|---|---|---|---|---|
| 0 | first cut, N3 (gate M2) on the ML side of the discharge stack | schematic | | | 127.6, missed |
| 1 | N4 (gate EVL) on the ML side, N3 next to VSS, replica load 1.3 times M2 | schematic | 53.3 | 57.8 | met |
| 2 | first drawn row, Metal3 tracks 0.5 um apart with TAIL between RM and M2 | extracted | 148.9 | 577.3 | missed |
| 3 | TAIL on its own track away from M2, RM and M2 still 1.0 um apart on Metal3 | extracted | 148.0 | 418.1 | missed |
| 4 | M2 and RM on Metal4 with a VSS shield between, M2 risers clear of TAIL | extracted | 148.3 | 103.6 | missed |
| 5 | PRE column of ml_ctrl moved between the TAIL and RM risers, N1 fed over a Metal3 bridge | extracted | 48.0 | 106.5 | met |

Attempt 1 is reported from VDD (24.5 mV) in the earlier sign-off, and from
the highest level (57.8 mV) once that reading was taken.

In attempts 2 and 3 the hit word's M2 was kicked down by the wires of TAIL
and RM, which both fall by a full swing when segment 1 matches. Attempt 4
leaves 0.5 fF from TAIL and 0.9 fF from RM on about 18 fF of M2, and M2 now
holds within 104 mV. The figure left is the ML of the segment-1-miss word,
which PRE rising kicks 0.15 V above VDD through P3 and about 0.6 fF of wire
coupling in ml_ctrl, before the keeper takes it back to VDD. On the
schematic, without that wire, the kick was 59 mV, and 40 mV with a 0.15 um
P3.

In attempt 5 the PRE column of ml_ctrl was moved from the left edge, where it
ran between the ML risers of ml_ctrl and ml_sense, to x = 6.58 um between the
TAIL and RM risers, and N1 takes PRE over a Metal3 bridge along the VSS rail.
The extracted PRE to ML capacitance fell from 0.57 fF to 0.04 fF, and the
held ML now rises 47 mV above VDD instead of 0.15 V, so the droop is set by
the hit M2. P3 was kept at 0.30 um. The longer PRE wire adds about 1 fF to
each word, so the match delay at ss_cold rose from 1.462 ns to 1.472 ns at
125 C.

The cause of attempt 0 is described in doc/failures/droop-ml-coupling.md,
and that of attempts 2 and 3 in doc/failures/tail-coupling.md.

In the row tile the droop bench at ff_hot gave the figures below on the
extracted word, at the commits named in doc/attempts/match_delay.md.

| Attempt | Layout | Netlist | ML (mV) | M2 (mV) | Result |
|---|---|---|---|---|---|
| 6 | first drawn ml_ctrl in the row tile (match delay attempt 16) | extracted | 40.9 | 14.9 | met |
| 7 | RM column moved, PRE column between the VDD and RMX columns (match delay attempt 17) | extracted | 40.5 | 24.7 | met |
| 8 | EVQ by the M1 inverter, N2 1.40, keeper length 0.16 (match delay attempt 20) | extracted | 40.5 | 24.0 | met |

The held ML of the segment-1-miss word sets the figure: PRE rising lifts it
about 40 mV above VDD through P3 before the keeper takes it back. The
extracted PRE to ML capacitance is 0.04 fF. The hit M2 carries 0.30 fF from
EVL, 0.26 fF from TAIL and 0.20 fF from PRE on 18.2 fF of wire, and its droop
stays below that of ML in every attempt.
