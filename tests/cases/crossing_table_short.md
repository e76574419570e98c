| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz between 50-ohm ports | at least 13 | 17.272 | dB | ff_hot_lv | met on the schematic |
