# pulldown record

Made by `make record-pulldown` (python/record.py) at commit bbea24f with uncommitted changes, on the extracted cam_word, with `signoff sim` and no mismatch. Status: complete.

## XOR pull-downs and their replica copies at one width

| Pull-down width (um) | Droop ff_hot (mV) | Match delay ss -40 C (ns) | EVL lead ss -40 C (ns) | Match delay ss 125 C (ns) | EVL lead ss 125 C (ns) |
|---|---|---|---|---|---|
| 0.15 | 135.8 | 1.517 | 0.1831 | 1.529 | 0.1186 |
| 0.20 | 135.8 | 1.444 | 0.1559 | 1.462 | 0.09773 |
| 0.30 | 135.8 | 1.286 | 0.09873 | 1.307 | 0.05168 |
| 0.50 | failed: Command '['make', 'layout']' returned non-zero exit status 2. |  |  |  |  |
