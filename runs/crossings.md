# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, on the schematics at commit 0e854c5 (2026-12-23), with `signoff sim runs/crossings.toml BENCH --corner NAME`. The configuration includes signoff/karlin.toml and adds three corners. Slow and cold (ss, 3.0 V, 0 C) is the locked ss_cold corner itself and was run here as well. CI does not run this configuration.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 0 C | wcs |
| ff_hot_low | ff | 3.0 V | 85 C | bcs |
| ss_bcs_cold | ss | 3.6 V | 0 C | bcs |
| ff_wcs_hot | ff | 3.0 V | 85 C | wcs |

The corr bench ran at 3.0 V at every crossing, as its rows are bound there.

## Results

| Figure | Limit | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| ugf.ugf_khz | 20-80 kHz | 49.6 | 52.4 | 60.9 | 42.8 |
| ugf.filter_khz | | 341 | 494 | 504 | 335 |
| ugf.csa_ff, csb_ff | at most 500 fF | 166 | 219 | 164 | 220 |
| lin.vlin_mv | at least 400 mV | 502 | 574 | 503 | 574 |
| lin.hd3_dbc | at most -40 dBc | -60.2 | -61.4 | -60.3 | -61.4 |
| bufstab.pm_deg | at least 45 deg | 81.0 | 80.9 | 79.7 | 82.5 |
| corr.ipos_ua | at least 35 uA | 46.9 | 46.7 | 46.8 | 47.0 |
| corr.ineg_ua | at least 35 uA | 50.3 | 49.6 | 50.9 | 49.1 |
| corr.iref0_ua | at least 43 uA | 46.9 | 46.7 | 46.8 | 47.0 |
| Smallest steering or tail V_DS at +-35 uA | | 0.206 V (tail) | 0.165 V (tail) | 0.166 V (tail) | 0.205 V (tail) |
| loopstab.fc0_khz | 20-80 kHz | 43.6 | 47.8 | 60.7 | 34.7 |
| loopstab.fcp_khz | 20-80 kHz | 33.6 | 33.6 | 45.4 | 25.5 |
| loopstab.fcn_khz | 20-80 kHz | 35.7 | 36.8 | 48.6 | 27.3 |
| loopstab.pm_deg | at least 60 deg | 78.3 | 79.1 | 77.2 | 80.1 |
| noise.in1m_bal_pa | at most 10 pA/rtHz | 6.61 | 8.62 | 7.58 | 7.56 |
| noise.in1m_pos_pa | | 7.85 | 9.75 | 8.71 | 8.89 |

Every block works at every crossing and no row is missed, so no crossing was added as a row. The closest figures are the start-up drive at ff_hot_low (46.7 uA against 43 uA) and the correction noise at ff_hot_low (8.6 pA/rtHz against 10 pA/rtHz), both of which the locked ff_hot corner also shows.

The smallest V_DS at ff_wcs_hot is 0.205 V on the tail and 0.230 V on the driven steering device at -35 uA, where rppd at wcs lifts its source.
