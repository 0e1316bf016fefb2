| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| release point minus trip point | at least 20 | 28.65 | mV | tt |
