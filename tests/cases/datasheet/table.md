| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay, worst edge | at most 1.5 | 1.09 | us | slow depth=0.1 vpk=0.4 | 0.73 | 1.09 | met on the schematic |
| fall slew \| at 1.2 V peak | at least 0.2 | 0.212 | V/us | slow | 0.212 | 0.243 | met on the schematic |
| hysteresis over seeds | at least 6, at most 16 | 12.5 | mV | tt sample 2 | 7.1 | 12.5 | met on the schematic |
| centre over seeds | at least -3, at most 3 | -1.5 | mV | tt sample 1 | -1.5 | 0.4 | met on the schematic |
