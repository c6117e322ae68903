# lookup

The row asks for no wrong match bit at every corner. The attempts below are
full sign-off runs of `.ci/run` on a clean clone, on the schematic.

| Attempt | Deck | ss_cold | Other corners | Result |
|---|---|---|---|---|
| 0 | default sparse solver | no value, ngspice still running after the 45 minutes allowed | 0 wrong bits | missed |
| 1 | `.option klu` in the generated whole-macro decks | 0 wrong bits | 0 wrong bits | met |

The cause is described in doc/failures/lookup-cold-solver.md.
