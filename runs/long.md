# Long runs

These records are too long for CI. make long writes the section on the model (baseline error under long patterns, linearity sweeps) and make linerate the section on transistors at the line rate. Each section names the commit and the corner it ran on, and failures are recorded with the rest.

<!-- begin linerate -->
`make linerate` runs benches/linerate.spice through `signoff sim runs/long.toml linerate`, on transistors with the core's extraction, one corner at a time on one thread. Each run starts settled at the operating point with +35 uA of imbalance, and 2.032 us of 1.25 Gb/s PRBS7 at +-40 uA per input follow 0.5 us of quiet. The deck runs the pattern, the pattern inverted and the pattern's mean current alone (0.315 uA per input), each from the same operating point. The integrator's current is the capacitance on VINT times VINT's mean slope over each stretch.

The tt run at commit 4b82735 with local changes on 2026-12-24 took 4 min 6 s, with the schematics of buf, steer.
The ss_hot run at commit 4b82735 with local changes on 2026-12-24 took 4 min 4 s, with the schematics of buf, steer.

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
