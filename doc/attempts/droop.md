# droop

The row asks for at most 120 mV of droop on a held-high line over 10 ns of
evaluation at ff_hot. Each attempt below was run with
`signoff sim signoff/abecam.toml droop --corner ff_hot --samples 0`, on the
schematic.

| Attempt | Circuit | droop_mv | Result |
|---|---|---|---|
| 0 | first cut, N3 (gate M2) on the ML side of the discharge stack | 127.6 | missed |
| 1 | N4 (gate EVL) on the ML side, N3 next to VSS, replica load 1.3 times M2 | 24.5 | met |

The cause of the miss is described in doc/failures/droop-ml-coupling.md.
The full sign-off run confirmed attempt 1 at 24.5 mV.
