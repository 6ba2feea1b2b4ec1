# Long runs

These records are too long for CI. make long writes the section on the model (baseline error under long patterns, linearity sweeps) and make linerate the section on transistors at the line rate. Each section names the commit and the corner it ran on, and failures are recorded with the rest.

<!-- begin linerate -->
`make linerate` runs benches/linerate.spice through `signoff sim runs/long.toml linerate`, on transistors with the extraction of every block that has a layout (each run names any block that ran as a schematic), one corner at a time on one thread. Each run starts settled at the operating point with +35 uA of imbalance, and 2.032 us of 1.25 Gb/s PRBS7 at +-40 uA per input follow 0.5 us of quiet. The deck runs the pattern, the pattern inverted and the pattern's mean current alone (0.315 uA per input), each from the same operating point. The integrator's current is the capacitance on VINT times VINT's mean slope over each stretch.

The tt run at commit f3b473e on 2026-12-24 took 8 min 1 s, with every block extracted.
The ss_hot run at commit f3b473e on 2026-12-24 took 9 min 15 s, with every block extracted.

| Figure | Unit | tt | ss_hot |
|---|---|---|---|
| Shift of the integrator's mean current, data against quiet (ishift_na) | nA | 6.191 | 4.099 |
| Its linear part, which changes sign with the data (ishift_linear_na) | nA | 6.189 | 4.098 |
| Shift from the pattern's mean current alone (ishift_dc_na) | nA | 15.26 | 12.52 |
| Its even part, which keeps its sign with the data (ishift_even_na) | nA | 0.001687 | 0.001022 |
| Integrator current over the quiet stretch (iquiet_na) | nA | -1.288e-05 | 0 |
| VINT move over the data (vint_move_uv) | uV | 625.2 | 376.3 |
| Shift of the mean TIA differential output, data against quiet (vout_shift_mv) | mV | 3.164 | 3.143 |
| The same from the pattern's mean current alone (vout_dc_mv) | mV | 2.754 | 2.909 |
| Capacitance on VINT at 10 MHz (cint_pf) | pF | 20.12 | 22.13 |

The linear part is half the difference between the pattern and its inverse. Beyond what the pattern's mean current gives, it holds the input filter's response to the first bits of the pattern, which the filter has not yet averaged when the data starts. The even part is half their sum, which is what the loop rectifies of the data's edges.
<!-- end linerate -->

<!-- begin baseline -->
`make long CORNER=tt` ran model/long.py at commit 85d365a on 2026-12-24, in 20.8 min. It fitted the model with the model bench (transistors with the extracted core) at every corner and at tt, and ran these records on the compiled model. The tables are in runs/long/*.csv.

The model's loop corner at tt is 55.3 kHz (f_u R_T G_s with R_T = 5 kOhm), so one loop time constant is 3596 bits at 1.25 Gb/s and 36 bits at 12.5 Mb/s. Every event runs on three integrators with the same G_m0 of 7.64 uS:

- fitted: V_L = 841 mV, c3 = 0.346, c5 = 0.458
- linear range cut to 150 mV: V_L = 150 mV with no polynomial
- tanh removed: V_L = 1 kV with c3 = c5 = 0, so that I = G_m0 u within 4e-7 over +-1 V

The last one is the tanh-removed form of both other models. For the fitted model it drops the odd polynomial along with the tanh, because the polynomial alone would change the current at 400 mV by +7% from G_m0 u. The 150 mV model has no polynomial.

Each event runs with its data bits as given and again with them inverted, everything else the same. The baseline error is R_T times the move of the differential correction current from its mean over the 0.5 us before the event, with the current taken as a mean over one PRBS7 period (127 bits) at 1.25 Gb/s and over 16 bits at 12.5 Mb/s. A positive error is a rise of the correction current. The linear part is half the difference of the two runs' errors and the even part is half their sum, each given at its largest magnitude with its sign. Compression adds the growth of the linear part's peak over the same pattern on the linear integrator, so a negative value means that compression lowers the error. The step reverses the imbalance to -35 uA with the data running, and its error is taken from the mean over the run's last 0.5 us.

At 1.25 Gb/s every event follows 30 us of PRBS7 with +35 uA of imbalance and is followed by 30 us more. Here the worst 3596-bit stretch of the first 10^7 bits of PRBS31 starts at bit 262088 with a disparity of -1258. The 400 kHz input filter keeps the data's bit-rate content away from the transconductor at this rate.

| Pattern | Model | Peak, pattern (mV) | Peak, inverse (mV) | Linear part (mV) | Even part (mV) | Compression adds (mV) | Back within 10 mV, pattern and inverse (us) |
|---|---|---|---|---|---|---|---|
| 72 identical digits | fitted | 2.80 | 3.06 | -2.93 | +0.13 | +0.00 | 0.00 and 0.00 |
| 72 identical digits | linear range cut to 150 mV | 2.77 | 3.02 | -2.90 | +0.13 | -0.03 | 0.00 and 0.00 |
| 72 identical digits | tanh removed | 2.80 | 3.06 | -2.93 | +0.13 |  | 0.00 and 0.00 |
| worst PRBS31 stretch | fitted | 68.44 | 44.39 | +56.34 | +12.18 | -0.09 | 8.24 and 10.95 |
| worst PRBS31 stretch | linear range cut to 150 mV | 56.50 | 38.84 | +47.63 | +8.91 | -8.80 | 7.81 and 9.80 |
| worst PRBS31 stretch | tanh removed | 68.55 | 44.45 | +56.43 | +12.22 |  | 8.24 and 10.97 |
| imbalance step from +35 to -35 uA | fitted | 349.72 | 349.66 | -1.23 | -349.67 | +0.01 | 12.26 and 12.59 |
| imbalance step from +35 to -35 uA | linear range cut to 150 mV | 349.50 | 349.40 | -2.14 | -349.42 | +0.92 | 15.08 and 15.34 |
| imbalance step from +35 to -35 uA | tanh removed | 349.72 | 349.66 | -1.22 | -349.67 |  | 12.23 and 12.57 |

At 12.5 Mb/s the input filter passes the data. Every event sits in a clock pattern (1010), 30 us of it before and 30 us after, at balance. A PRBS7 lead would move the loop by itself at this rate, and at +35 uA the steering pair has only 15 uA left below I_tail, which a stretch of ones would use up. Here the worst 36-bit stretch of the first 10^7 bits of PRBS31 starts at bit 262112 with a disparity of -34. Each 5-in-8 stretch lasts 20 time constants, because the compressed loop settles more slowly: the word 11111000 runs 90 times (720 bits) and the word 1111111111000000 runs 45 times (720 bits).

| Pattern | Model | Peak, pattern (mV) | Peak, inverse (mV) | Linear part (mV) | Even part (mV) | Compression adds (mV) | Back within 10 mV, pattern and inverse (us) |
|---|---|---|---|---|---|---|---|
| 72 identical digits | fitted | 237.85 | 237.81 | -237.83 | -0.02 | -0.22 | 11.72 and 11.72 |
| 72 identical digits | linear range cut to 150 mV | 202.71 | 202.68 | -202.70 | -0.02 | -35.35 | 11.35 and 11.35 |
| 72 identical digits | tanh removed | 238.07 | 238.03 | -238.05 | -0.02 |  | 11.72 and 11.72 |
| worst PRBS31 stretch | fitted | 185.65 | 185.67 | +185.66 | -0.01 | -0.69 | 9.04 and 9.04 |
| worst PRBS31 stretch | linear range cut to 150 mV | 125.36 | 125.38 | +125.37 | -0.01 | -60.98 | 8.13 and 8.13 |
| worst PRBS31 stretch | tanh removed | 186.34 | 186.36 | +186.35 | -0.01 |  | 9.05 and 9.05 |
| 5-in-8 stretch with runs of 5 ones | fitted | 100.01 | 100.01 | -100.01 | +0.00 | +0.01 | 5.85 and 5.85 |
| 5-in-8 stretch with runs of 5 ones | linear range cut to 150 mV | 101.21 | 101.21 | -101.21 | +0.00 | +1.21 | 6.37 and 6.37 |
| 5-in-8 stretch with runs of 5 ones | tanh removed | 100.00 | 100.00 | -100.00 | +0.00 |  | 5.85 and 5.85 |
| 5-in-8 stretch with runs of 10 ones | fitted | 100.12 | 100.12 | -100.12 | +0.00 | +0.13 | 5.02 and 5.02 |
| 5-in-8 stretch with runs of 10 ones | linear range cut to 150 mV | 110.20 | 110.20 | -110.20 | +0.00 | +10.20 | 6.34 and 6.34 |
| 5-in-8 stretch with runs of 10 ones | tanh removed | 100.00 | 100.00 | -100.00 | +0.00 |  | 5.00 and 5.01 |

At 1.25 Gb/s the 150 mV model shows no more baseline error than the fitted one on any data pattern: 72 identical digits (3.02 against 3.06 mV) and the worst PRBS31 stretch (56.5 against 68.4 mV). Against the linear integrator, compression changes the peak of the 150 mV model's linear part at 1.25 Gb/s by -0.03 mV on 72 identical digits and -8.80 mV on the worst PRBS31 stretch. At 12.5 Mb/s the 150 mV model shows more baseline error than the fitted one on the 5-in-8 stretch with runs of 5 ones (101.2 against 100.0 mV) and the 5-in-8 stretch with runs of 10 ones (110.2 against 100.1 mV), and no more on 72 identical digits (202.7 against 237.8 mV) and the worst PRBS31 stretch (125.4 against 185.7 mV). Against the linear integrator, compression changes the peak of the 150 mV model's linear part at 12.5 Mb/s by -35.4 mV on 72 identical digits, -61.0 mV on the worst PRBS31 stretch, +1.21 mV on the 5-in-8 stretch with runs of 5 ones and +10.2 mV on the 5-in-8 stretch with runs of 10 ones. On the fitted model it changes that peak by at most 0.69 mV. The even part of the data patterns is at most 12.2 mV, on the worst PRBS31 stretch at 1.25 Gb/s (fitted model), where the linear integrator gives 12.2 mV. After the imbalance step the error is back within 10 mV in 12.3 us on the fitted model, 15.1 us on the 150 mV one and 12.2 us on the linear one.

At range = 1 (RANGE high) the model's G_m0 is that at range = 0 times the fitted ratio, 0.5000 at ss_hot to 0.5000 at ff_cold, and V_L and the polynomial are kept, so its HD3 is the same at both ranges. The range = 1 sweeps are in runs/long/gm_range1.csv and runs/long/hd3_range1.csv.

HD3 of the integrator current on the model, worst over the corners:

| Amplitude (mVpp) | 100 | 300 | 500 | 700 | 900 |
|---|---|---|---|---|---|
| HD3 at range = 0 (dBc) | -78.6 | -60.2 | -52.8 | -49.0 | -45.5 |
| HD3 at range = 1 (dBc) | -78.6 | -60.2 | -52.8 | -49.0 | -45.5 |

Every run finished.
<!-- end baseline -->
