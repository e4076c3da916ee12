| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|DNL\| after trim | at most 0.5 | 0.61 | LSB | slow | 0.04 | 0.61 | missed on the schematic |
| offset error after trim | at least -1, at most 1 | -0.045 | LSB | fast | -0.045 | -0.045 | met on the schematic |
| RMS transition error, untrimmed | at most 0.2 | 0.265 | LSB | tt sample 2 | 0.13 | 0.265 | missed on the schematic |
