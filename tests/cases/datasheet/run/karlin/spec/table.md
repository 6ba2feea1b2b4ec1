| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Linear input range | at least 400 | 412.5 | mV | tt | 412.5 | 412.5 | met |
| Offset sigma | at most 6 | 1.5 | mV | tt, sigma of 3 samples | 1.5 | 1.5 | met |
| Linear input range at RANGE high | at least 400 | 431.5 | mV | tt range=1 | 431.5 | 431.5 | met |
| Offset sigma at RANGE high | at most 6 | 2.2913 | mV | tt range=1, sigma of 3 samples | 2.2913 | 2.2913 | met |
| Loop corner at balance | at least 20, at most 80 | 50 | kHz | tt | 50 | 50 | met |
| Loop corner at balance, at RANGE high with a 10 kOhm TIA | at least 20, at most 80 | 52 | kHz | tt range=1 rt=10k | 52 | 52 | met |
| Largest move of the TIA output when RANGE is toggled | at most 10 | 2.25 | mV | tt | 2.25 | 2.25 | met |
| HD3 at 800 mVpp on the model | at most -40 |  | dBc |  |  |  | not measured (stretch) |
