| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak SNDR, wide | at least 72 | 77.225 | dB | typ sample 2 | 77.225 | 78.388 | met on the schematic |
| stretch: narrow SNDR | at least 80 | 77.505 | dB | slow_hot sample 1 | 77.505 | 78.637 | missed on the schematic (stretch) |
| supply, wide | at most 1000 | 677.4 | uA | typ mode=1 | 677.4 | 677.4 | met on the schematic |
| \|mean code - DC input\|, wide | at most 1 | 0.2604 | %FS | typ mode=1 vin=0.5 | 0 | 0.2604 | met on the schematic |
| model against transistors, mean code, wide | at most 0.5 | 0.26042 | %FS | typ mode=1 vin=-0.5 | 0 | 0.26042 | met on the schematic |
