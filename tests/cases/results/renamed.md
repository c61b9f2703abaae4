| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| monocycle amplitude on a rising edge (pp) | at least 150 | 184.09 | mV | ss_cold | 184.09 | 439.61 | met on the schematic |
| routing violations | at most 0 |  |  |  |  |  | not measured |
