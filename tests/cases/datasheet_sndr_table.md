| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR at 5 MHz | at least 35 | 36.11 | dB | slow | 36.11 | 36.5 | met on the schematic |
| SNDR at 5 MHz with mismatch | at least 35 | 34.62 | dB | tt sample 2 | 34.62 | 36.04 | missed on the schematic |
