# pulldown record

Made by `make record-pulldown` (python/record.py) at commit 109d7cd, on the schematic cam_word, with `signoff sim` and no mismatch. Status: complete.

## XOR pull-downs and their replica copies at one width

| Pull-down width (um) | Droop ff_hot (mV) | Match delay ss -40 C (ns) | EVL lead ss -40 C (ns) | Match delay ss 125 C (ns) | EVL lead ss 125 C (ns) |
|---|---|---|---|---|---|
| 0.15 | 64.06 | 1.085 | 0.1639 | 1.115 | 0.1449 |
| 0.20 | 57.77 | 1.053 | 0.1472 | 1.085 | 0.1291 |
| 0.30 | 61.66 | 0.9768 | 0.1131 | 1.005 | 0.09719 |
| 0.50 | 74.93 | 0.9101 | 0.0819 | 0.932 | 0.06415 |
