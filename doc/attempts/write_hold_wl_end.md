# write_hold_wl_end

The project's own row asks the word-line pulse to end at least 0.3 ns
before CLK falls at the pin, at tt, ss_cold, ff_hot and sf_cold. Each attempt
below was run with `signoff sim signoff/abecam.toml write_hold --corner C
--samples 0`, on the schematic. The figure is the least of both writes.

| Attempt | Circuit | tt | ss_cold | ff_hot | sf_cold | Result |
|---|---|---|---|---|---|---|
| 0 | five-stage pulse delay line, 0.3 um decoder NAND pull-ups | 0.322 | -0.308 | 0.472 | 0.188 | missed |
| 1 | three-stage delay line, 0.6 um decoder NAND pull-ups | 1.069 | 0.597 | 1.210 | 0.930 | met |

The cause of the miss is described in doc/failures/word-line-pulse-overlap.md.
