# Long runs

These records are too long for CI. make long writes the section on the model (baseline error under long patterns, linearity sweeps) and make linerate the section on transistors at the line rate. Each section names the commit and the corner it ran on, and failures are recorded with the rest.

<!-- begin linerate -->
`make linerate` runs benches/linerate.spice through `signoff sim runs/long.toml linerate`, on transistors with the core's extraction, one corner at a time on one thread. Each run starts settled at the operating point with +35 uA of imbalance, and 2.032 us of 1.25 Gb/s PRBS7 at +-40 uA per input follow 0.5 us of quiet. The deck runs the pattern, the pattern inverted and the pattern's mean current alone (0.315 uA per input), each from the same operating point. The integrator's current is the capacitance on VINT times VINT's mean slope over each stretch.

The tt run at commit 5e50eec on 2026-12-24 took 4 min 48 s, with the schematics of buf, steer.
The ss_hot run at commit 5e50eec on 2026-12-24 took 4 min 39 s, with the schematics of buf, steer.

| Figure | Unit | tt | ss_hot |
|---|---|---|---|
| Shift of the integrator's mean current, data against quiet (ishift_na) | nA | 5.091 | 3.325 |
| Its linear part, which changes sign with the data (ishift_linear_na) | nA | 5.09 | 3.325 |
| Shift from the pattern's mean current alone (ishift_dc_na) | nA | 13.37 | 10.88 |
| Its even part, which keeps its sign with the data (ishift_even_na) | nA | 0.001447 | 0.0006332 |
| Integrator current over the quiet stretch (iquiet_na) | nA | -2.052e-05 | -1.062e-05 |
| VINT move over the data (vint_move_uv) | uV | 514.2 | 305.4 |
| Shift of the mean TIA differential output, data against quiet (vout_shift_mv) | mV | 3.159 | 3.138 |
| The same from the pattern's mean current alone (vout_dc_mv) | mV | 2.809 | 2.944 |
| Capacitance on VINT at 10 MHz (cint_pf) | pF | 20.12 | 22.13 |

The linear part is half the difference between the pattern and its inverse. Beyond what the pattern's mean current gives, it holds the input filter's response to the first bits of the pattern, which the filter has not yet averaged when the data starts. The even part is half their sum, which is what the loop rectifies of the data's edges.
<!-- end linerate -->

<!-- begin baseline -->
`make long CORNER=tt` ran model/long.py at commit 5e50eec on 2026-12-24, in 12.7 min. It fitted the model with the model bench (transistors with the extracted core) at every corner and at tt, and ran these records on the compiled model. The tables are in runs/long/*.csv.

The model's loop corner at tt is 48.7 kHz (f_u R_T G_s with R_T = 5 kOhm), so one loop time constant is 4085 bits at 1.25 Gb/s. The worst stretch of that length in the first 10^7 bits of PRBS31 starts at bit 262061 with a disparity of -1279. Each event follows 30 us of PRBS7 with +35 uA of imbalance and is followed by 30 us more. The baseline error is R_T times the move of the differential correction current from its mean over the 0.5 us before the event, taken over one PRBS7 period. The step reverses the imbalance to -35 uA with the PRBS7 running, and its error is taken from the mean over the run's last 0.5 us.

| Pattern | Model | Peak baseline error (mV) | Back within 10 mV after the event (us) |
|---|---|---|---|
| 72 identical digits | fitted | 2.50 | 0.00 |
| 72 identical digits | linear range cut to 150 mV | 2.47 | 0.00 |
| worst PRBS31 stretch | fitted | 61.12 | 8.81 |
| worst PRBS31 stretch | linear range cut to 150 mV | 49.85 | 8.23 |
| imbalance +35 to -35 uA | fitted | 349.38 | 13.95 |
| imbalance +35 to -35 uA | linear range cut to 150 mV | 348.91 | 17.00 |

HD3 of the integrator current on the model, worst over the corners:

| Amplitude (mVpp) | 100 | 300 | 500 | 700 | 900 |
|---|---|---|---|---|---|
| HD3 (dBc) | -76.9 | -58.6 | -51.5 | -48.1 | -44.6 |

Every step ran.
<!-- end baseline -->
