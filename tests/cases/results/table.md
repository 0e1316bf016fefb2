| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|falling trip point - 1.20 V\| of each of 20 fixed-seed mismatch samples after the binary-search trim | at most 8 | 2.7 | mV | ss_cold sample 17 | 0.1 | 2.7 | met on the schematic |
| release point minus trip point | at least 20, at most 40 | 28.65 | mV | tt | 28.65 | 30.1 | met on the schematic |
