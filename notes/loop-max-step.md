# Loop bench: an explicit maximum step

The loop deck ran `tran 10n 335.28u`, and ngspice takes the print step as the largest time step when none is given, so every loop run held at least 33,500 points, and 80,500 in practice at tt. The data edges are PWL corners, which ngspice steps through on its own, so between edges the cap only added points on flat stretches.

The deck now gives 40 ns (half a bit) as the largest step. We ran both versions at tt on the schematic (`signoff sim signoff/karlin.toml loop --corner tt --schematic --at iref=2u`, at commit f124ff4) at the default range with the 5 kOhm TIA and at RANGE high with the 10 kOhm TIA:

| Run | Maximum step | Points | resid_mv | start_us | wander_mv |
|---|---|---|---|---|---|
| range 0, 5 kOhm | 10 ns | 80,475 | 0.0314 | 40.64 | 56.00 |
| range 0, 5 kOhm | 40 ns | 59,904 | 0.0317 | 40.64 | 55.92 |
| range 1, 10 kOhm | 10 ns | 80,093 | 0.0240 | 40.64 | 54.35 |
| range 1, 10 kOhm | 40 ns | 59,270 | 0.0203 | 40.64 | 54.28 |

The residual moves by a few microvolts, start_us not at all and wander_mv by 0.1 mV, for 26% fewer points. An 80 ns step gave 57,511 points, little more saving, so we kept half a bit.
