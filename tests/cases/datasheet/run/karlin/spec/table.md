| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Linear input range | at least 400 | 412.5 | mV | tt | 412.5 | 412.5 | met |
| Offset sigma | at most 6 | 1.5 | mV | tt, sigma of 3 samples | 1.5 | 1.5 | met |
| HD3 at 800 mVpp on the model | at most -40 |  | dBc |  |  |  | not measured (stretch) |
