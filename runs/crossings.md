# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, with the core, the buffer and the steering pair extracted and the estimated wire loads between them, at commit 80cae55 (2026-12-24), with `signoff sim runs/crossings.toml BENCH --corner NAME`. An earlier round on the schematics at commit 0e854c5 met every row as well. The configuration includes signoff/karlin.toml and adds three corners. Slow and cold (ss, 3.0 V, 0 C) is the locked ss_cold corner itself and was run here as well. CI does not run this configuration.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 0 C | wcs |
| ff_hot_low | ff | 3.0 V | 85 C | bcs |
| ss_bcs_cold | ss | 3.6 V | 0 C | bcs |
| ff_wcs_hot | ff | 3.0 V | 85 C | wcs |

The corr bench ran at 3.0 V at every crossing, as its rows are bound there. corr and loopstab also ran with IREF at 1.8 uA and 2.2 uA, because rows of signoff/karlin.toml hold them there.

## Results

| Figure | Limit | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| ugf.ugf_khz | 20-80 kHz | 56 | 58.8 | 68.8 | 48 |
| ugf.filter_khz |  | 334 | 483 | 492 | 329 |
| ugf.csa_ff, csb_ff | at most 500 fF | 190, 194 | 249, 253 | 187, 191 | 251, 254 |
| lin.vlin_mv | at least 400 mV | 537 | 629 | 538 | 629 |
| lin.hd3_dbc | at most -40 dBc | -61.4 | -62.8 | -61.5 | -62.8 |
| bufstab.pm_deg | at least 45 deg | 79.9 | 80.4 | 78.4 | 82.2 |
| corr.ipos_ua, ineg_ua | at least 35 uA | 46.9, 50.3 | 46.7, 49.6 | 46.8, 50.9 | 47, 49.1 |
| corr.iref0_ua | at least 43 uA | 46.9 | 46.7 | 46.8 | 47 |
| Smallest steering or tail V_DS at +-35 uA | | 0.206 V (tail) | 0.165 V (tail) | 0.166 V (tail) | 0.206 V (tail) |
| loopstab.fc0_khz, fcp_khz, fcn_khz | 20-80 kHz | 49.3, 38.1, 40.4 | 53.6, 37.7, 41.3 | 68.4, 51.2, 54.8 | 39, 28.7, 30.7 |
| loopstab.pm_deg | at least 60 deg | 77 | 78.1 | 75.8 | 79 |
| noise.in1m_bal_pa | at most 10 pA/rtHz | 6.56 | 8.57 | 7.49 | 7.53 |
| noise.in1m_pos_pa |  | 7.77 | 9.63 | 8.59 | 8.8 |
| corr.ipos_ua, ineg_ua at IREF = 1.8 uA | at least 35 uA | 42.2, 45.6 | 41.8, 44.8 | 42, 46 | 42.3, 44.5 |
| Smallest V_DS at +-35 uA, IREF = 1.8 uA | | 0.178 V (tail) | 0.141 V (tail) | 0.142 V (tail) | 0.177 V (tail) |
| loopstab.fc0_khz, fcp_khz, fcn_khz at IREF = 1.8 uA | 20-80 kHz | 45.5, 29.3, 32.7 | 49.4, 27.3, 32.3 | 63, 38.6, 43.8 | 36.1, 21.7, 24.5 |
| loopstab.pm_deg at IREF = 1.8 uA | at least 60 deg | 77.7 | 78.6 | 76.5 | 79.6 |
| corr.ipos_ua, ineg_ua at IREF = 2.2 uA | at least 35 uA | 51.5, 55 | 51.5, 54.3 | 51.5, 55.6 | 51.8, 53.6 |
| Smallest V_DS at +-35 uA, IREF = 2.2 uA | | 0.235 V (tail) | 0.189 V (tail) | 0.189 V (tail) | 0.201 V (ctl) |
| loopstab.fc0_khz, fcp_khz, fcn_khz at IREF = 2.2 uA | 20-80 kHz | 52.8, 44.4, 46.3 | 57.4, 45.3, 48.1 | 73.5, 60.6, 63.4 | 41.7, 33.9, 35.3 |
| loopstab.pm_deg at IREF = 2.2 uA | at least 60 deg | 76.3 | 77.6 | 75.1 | 78.6 |

Every block works at every crossing, at both ends of the reference range too, and no row is missed, so no crossing was added as a row. The closest figures are the loop corner at +35 uA with IREF at 1.8 uA at ff_wcs_hot (21.7 kHz against 20 kHz), where slow-corner passives meet hot fast devices, and the correction noise at ff_hot_low (8.6 pA/rtHz against 10 pA/rtHz). The loop corner at ss_hot with 1.8 uA, which the locked corners hold, is lower still (20.5 kHz).

## RANGE high

The shortest benches that carry rows at RANGE high (ugf, lin, loopstab and rangestep) were run again at the four crossings, with every block extracted, at commit 724b5d0, the commit of the CI run that first judged RANGE, with `signoff sim runs/crossings.toml BENCH --corner NAME`. Each ran at every condition that its rows set: RANGE high, the open pin, the 10 kOhm TIA with IREF at 2 uA, 1.8 uA and 2.2 uA, and the toggle bench with both TIA gains. Every row was met. The same runs at RANGE low gave the figures of the table above within 0.1%.

| Figure | Limit | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| ugf.ugf_khz at RANGE high | 10-40 kHz | 28.4 | 29.6 | 34.7 | 24.2 |
| ugf.ugf_khz with the RANGE pin open | 20-80 kHz | 56 | 58.7 | 68.8 | 48 |
| lin.vlin_mv at RANGE high | at least 400 mV | 537 | 629 | 538 | 629 |
| lin.hd3_dbc at RANGE high | at most -40 dBc | -61.4 | -62.8 | -61.5 | -62.8 |
| loopstab.fc0_khz at RANGE high, 10 kOhm, IREF 1.8-2.2 uA | 20-80 kHz | 45.5-52.8 | 49.4-57.4 | 63-73.5 | 36.1-41.6 |
| loopstab.fcp_khz at RANGE high, 10 kOhm, IREF 1.8-2.2 uA | 20-80 kHz | 29.3-44.4 | 27.2-45.3 | 38.6-60.5 | 21.6-33.8 |
| loopstab.fcn_khz at RANGE high, 10 kOhm, IREF 1.8-2.2 uA | 20-80 kHz | 32.6-46.3 | 32.3-48 | 43.8-63.4 | 24.5-35.3 |
| loopstab.pm_deg at RANGE high, 10 kOhm, IREF 1.8-2.2 uA, worst | at least 60 deg | 76.3 | 77.6 | 75.1 | 78.6 |
| rangestep.range_step_mv, 5 kOhm | at most 10 mV | 2.04 | 4.01 | 2.74 | 2.33 |
| rangestep.range_step_mv, 10 kOhm | at most 10 mV | 4.08 | 7.87 | 5.47 | 4.62 |

The toggle bench's largest move comes at ff_hot_low, fast devices and hot at 3.0 V, where the kick capacitor brings about a sixth less charge than at ff_hot's 3.6 V while pd must move as far. With the 10 kOhm TIA that is 7.87 mV against the 10 mV limit.

