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
`make long CORNER=tt` ran model/long.py at commit 062a689 on 2026-12-24, in 20.5 min. It fitted the model with the model bench (transistors with the extracted core) at every corner and at tt, and ran these records on the compiled model. The tables are in runs/long/*.csv.

The model's loop corner at tt is 48.7 kHz (f_u R_T G_s with R_T = 5 kOhm), so one loop time constant is 4085 bits at 1.25 Gb/s and 41 bits at 12.5 Mb/s. Every event runs on three integrators with the same G_m0 of 6.72 uS:

- fitted: V_L = 769 mV, c3 = 0.392, c5 = 0.767
- linear range cut to 150 mV: V_L = 150 mV with no polynomial
- tanh removed: V_L = 1 kV with c3 = c5 = 0, so that I = G_m0 u within 4e-7 over +-1 V

The last one is the tanh-removed form of both other models. For the fitted model it drops the odd polynomial along with the tanh, because the polynomial alone would change the current at 400 mV by +8% from G_m0 u. The 150 mV model has no polynomial.

Each event runs with its data bits as given and again with them inverted, everything else the same. The baseline error is R_T times the move of the differential correction current from its mean over the 0.5 us before the event, with the current taken as a mean over one PRBS7 period (127 bits) at 1.25 Gb/s and over 16 bits at 12.5 Mb/s. A positive error is a rise of the correction current. The linear part is half the difference of the two runs' errors and the even part is half their sum, each given at its largest magnitude with its sign. Compression adds the growth of the linear part's peak over the same pattern on the linear integrator, so a negative value means that compression lowers the error. The step reverses the imbalance to -35 uA with the data running, and its error is taken from the mean over the run's last 0.5 us.

At 1.25 Gb/s every event follows 30 us of PRBS7 with +35 uA of imbalance and is followed by 30 us more. Here the worst 4085-bit stretch of the first 10^7 bits of PRBS31 starts at bit 262061 with a disparity of -1279. The 400 kHz input filter keeps the data's bit-rate content away from the transconductor at this rate.

| Pattern | Model | Peak, pattern (mV) | Peak, inverse (mV) | Linear part (mV) | Even part (mV) | Compression adds (mV) | Back within 10 mV, pattern and inverse (us) |
|---|---|---|---|---|---|---|---|
| 72 identical digits | fitted | 2.50 | 2.72 | -2.61 | +0.11 | +0.00 | 0.00 and 0.00 |
| 72 identical digits | linear range cut to 150 mV | 2.47 | 2.69 | -2.58 | +0.11 | -0.03 | 0.00 and 0.00 |
| 72 identical digits | tanh removed | 2.50 | 2.72 | -2.61 | +0.11 |  | 0.00 and 0.00 |
| worst PRBS31 stretch | fitted | 61.12 | 41.04 | +51.05 | +10.11 | -0.12 | 8.81 and 11.43 |
| worst PRBS31 stretch | linear range cut to 150 mV | 49.85 | 35.54 | +42.67 | +7.20 | -8.50 | 8.23 and 10.13 |
| worst PRBS31 stretch | tanh removed | 61.28 | 41.12 | +51.17 | +10.16 |  | 8.81 and 11.44 |
| imbalance step from +35 to -35 uA | fitted | 349.38 | 349.28 | -1.37 | -349.31 | +0.02 | 13.95 and 14.28 |
| imbalance step from +35 to -35 uA | linear range cut to 150 mV | 348.91 | 348.73 | -2.23 | -348.80 | +0.88 | 17.00 and 17.23 |
| imbalance step from +35 to -35 uA | tanh removed | 349.39 | 349.28 | -1.35 | -349.31 |  | 13.92 and 14.25 |

At 12.5 Mb/s the input filter passes the data. Every event sits in a clock pattern (1010), 30 us of it before and 30 us after, at balance. A PRBS7 lead would move the loop by itself at this rate, and at +35 uA the steering pair has only 15 uA left below I_tail, which a stretch of ones would use up. Here the worst 41-bit stretch of the first 10^7 bits of PRBS31 starts at bit 262112 with a disparity of -39. Each 5-in-8 stretch lasts 20 time constants, because the compressed loop settles more slowly: the word 11111000 runs 103 times (824 bits) and the word 1111111111000000 runs 52 times (832 bits).

| Pattern | Model | Peak, pattern (mV) | Peak, inverse (mV) | Linear part (mV) | Even part (mV) | Compression adds (mV) | Back within 10 mV, pattern and inverse (us) |
|---|---|---|---|---|---|---|---|
| 72 identical digits | fitted | 232.70 | 232.66 | -232.68 | -0.02 | -0.37 | 12.88 and 12.88 |
| 72 identical digits | linear range cut to 150 mV | 190.77 | 190.74 | -190.75 | -0.01 | -42.29 | 12.22 and 12.22 |
| 72 identical digits | tanh removed | 233.06 | 233.02 | -233.04 | -0.02 |  | 12.88 and 12.88 |
| worst PRBS31 stretch | fitted | 186.66 | 186.68 | +186.67 | -0.01 | -0.82 | 10.44 and 10.44 |
| worst PRBS31 stretch | linear range cut to 150 mV | 127.33 | 127.34 | +127.33 | -0.01 | -60.15 | 9.37 and 9.37 |
| worst PRBS31 stretch | tanh removed | 187.47 | 187.50 | +187.49 | -0.01 |  | 10.45 and 10.45 |
| 5-in-8 stretch with runs of 5 ones | fitted | 100.01 | 100.01 | -100.01 | +0.00 | +0.02 | 6.80 and 6.80 |
| 5-in-8 stretch with runs of 5 ones | linear range cut to 150 mV | 101.21 | 101.21 | -101.21 | +0.00 | +1.22 | 7.37 and 7.37 |
| 5-in-8 stretch with runs of 5 ones | tanh removed | 100.00 | 100.00 | -100.00 | +0.00 |  | 6.79 and 6.79 |
| 5-in-8 stretch with runs of 10 ones | fitted | 100.15 | 100.15 | -100.15 | +0.00 | +0.16 | 6.02 and 6.02 |
| 5-in-8 stretch with runs of 10 ones | linear range cut to 150 mV | 110.17 | 110.17 | -110.17 | +0.00 | +10.17 | 7.40 and 7.40 |
| 5-in-8 stretch with runs of 10 ones | tanh removed | 100.00 | 100.00 | -100.00 | +0.00 |  | 6.00 and 6.00 |

At 1.25 Gb/s the 150 mV model shows no more baseline error than the fitted one on any data pattern: 72 identical digits (2.7 against 2.7 mV) and worst PRBS31 stretch (49.8 against 61.1 mV). Against the linear integrator, compression changes the peak of the 150 mV model's linear part at 1.25 Gb/s by +0.0 mV on 72 identical digits and -8.5 mV on worst PRBS31 stretch. At 12.5 Mb/s the 150 mV model shows more baseline error than the fitted one on 5-in-8 stretch with runs of 5 ones (101.2 against 100.0 mV) and 5-in-8 stretch with runs of 10 ones (110.2 against 100.2 mV), and no more on 72 identical digits (190.8 against 232.7 mV) and worst PRBS31 stretch (127.3 against 186.7 mV). Against the linear integrator, compression changes the peak of the 150 mV model's linear part at 12.5 Mb/s by -42.3 mV on 72 identical digits, -60.2 mV on worst PRBS31 stretch, +1.2 mV on 5-in-8 stretch with runs of 5 ones and +10.2 mV on 5-in-8 stretch with runs of 10 ones. On the fitted model it changes that peak by at most 0.8 mV. The even part of the data patterns is at most 10.11 mV (worst PRBS31 stretch at 1.25 Gb/s, fitted model). After the imbalance step the error is back within 10 mV in 14.0 us on the fitted model, 17.0 us on the 150 mV one and 13.9 us on the linear one.

HD3 of the integrator current on the model, worst over the corners:

| Amplitude (mVpp) | 100 | 300 | 500 | 700 | 900 |
|---|---|---|---|---|---|
| HD3 (dBc) | -76.9 | -58.6 | -51.5 | -48.1 | -44.6 |

Every run finished.
<!-- end baseline -->
