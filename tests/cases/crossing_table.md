| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz between 50-ohm ports | at least 13 | 17.272 | dB | ff_hot_lv | 17.272 | 17.272 | met on the schematic |
| \|S21 of the Verilog-A model - S21 of the transistors\| at 2.44 GHz | at most 1 | 0.040313 | dB | ff_hot_lv | 0.040313 | 0.040313 | met on the schematic |
