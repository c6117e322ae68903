# write_hold_wl_end

The project's own row asks the word-line pulse to end at least 0.3 ns
before CLK falls at the pin, at tt, ss_cold, ff_hot and sf_cold. Each attempt
below was run with `signoff sim signoff/abecam.toml write_hold --corner C
--samples 0`, on the schematic. The figure is the least of both writes.

| Attempt | Circuit | tt | ss_cold | ff_hot | sf_cold | Result |
|---|---|---|---|---|---|---|
| 0 | five-stage pulse delay line, 0.3 um decoder NAND pull-ups | 0.322 | -0.308 | 0.472 | 0.188 | missed |
| 1 | three-stage delay line, 0.6 um decoder NAND pull-ups | 1.069 | 0.597 | 1.210 | 0.930 | met |

After the precharge buffer became two stages, the rows were run with the
slow corner at both temperature ends (`--corner ss_cold --at
temp=-40,125`). The figure is the least of both writes at ss, 125 C, and the
pulse width at ff_hot, on the schematic.

| Attempt | Circuit | ss, 125 C (ns) | ff_hot width (ns) | Result |
|---|---|---|---|---|
| 2 | three 0.80 um delay inverters | 0.236 | 0.879 | missed |
| 3 | three 0.60 um delay inverters | 0.700 | 0.573 | met, thin width margin |
| 4 | three 0.50 um delay inverters | 0.896 | 0.446 | width missed |
| 5 | three 0.65 um delay inverters | 0.593 | 0.643 | met, taken |

On the extracted word attempt 5 gives 0.467 ns at ss, 125 C and 0.651 ns of
width at ff_hot. The causes are described in
doc/failures/word-line-pulse-overlap.md and
doc/failures/word-line-pulse-slow-hot.md.
