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

Attempt 1 is reported from VDD (24.5 mV) in the earlier sign-off, and from
the highest level (57.8 mV) once that reading was taken.

In attempts 2 and 3 the hit word's M2 was kicked down by the wires of TAIL
and RM, which both fall by a full swing when segment 1 matches. Attempt 4
leaves 0.5 fF from TAIL and 0.9 fF from RM on about 18 fF of M2, and M2 now
holds within 104 mV. The figure left is the ML of the segment-1-miss word,
which PRE rising kicks 0.15 V above VDD through P3 and about 0.6 fF of wire
coupling in ml_ctrl, before the keeper takes it back to VDD. On the
schematic, without that wire, the kick was 59 mV, and 40 mV with a 0.15 um
P3. The next attempt is to move the PRE column of ml_ctrl away from the ML
riser and narrow P3. The cause of attempt 0 is described in
doc/failures/droop-ml-coupling.md, and that of attempts 2 and 3 in
doc/failures/tail-coupling.md.
