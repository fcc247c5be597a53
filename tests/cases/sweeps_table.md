| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitline differential at sense enable | at least 100 | 1634 | mV | sf sample 5 | 1634 | 1637.7 | met on the schematic |
