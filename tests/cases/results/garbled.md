| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| monocycle amplitude on a rising edge (pp) | at least 150 | 184.09 | mV | ss_cold | 184.09 | met on the schematic |
| routing and DRC violations after the flow | at most 0 |  |  |  |  |  | not measured |
