| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred current noise | at most 1 | 0.69 | nA rms | ss_hot | 0.61 | 0.69 | met on the schematic |
| Supply rejection at 1 kHz | at least 60 | 56.2 | dB | ss_cold | 56.2 | 64.9 | missed on the schematic (stretch) |
| Worst slack, fast corner | at least 0 | 0.25 | ns | tt | 0.25 | 0.25 | met on the schematic |
