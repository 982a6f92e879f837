| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sndr | at least 48 | 70.947 | dB | tt | 68.1 | 70.947 | met on the schematic |
| model_sndr | at least 48 |  | dB |  |  |  | not measured |
| Gain of amp \| at 1 kHz | at least 40 | 42.1 | dB | tt | 42.1 | 42.1 | met on the schematic |
