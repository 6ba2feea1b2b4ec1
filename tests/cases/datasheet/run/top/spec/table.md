| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rail rejection at 100 kHz on the extracted macro | at least 30 | 45.5 | dB | tt | 45.5 | 45.5 | met |
