# karlin

karlin is the DC-restore integrator for the optical receiver of a 3.3 V network-link chip, built in IHP SG13G2 with sg13_hv devices. It senses the two TIA outputs with a bulk-degenerated PMOS transconductor, integrates the difference on 20 pF, and steers a 48 uA tail between the two TIA inputs to null up to +-35 uA of photocurrent imbalance. The transconductor's degeneration is a double-sided bulk-linearized PMOS pseudo-resistor, which sets a loop corner of 20-80 kHz with a +-400 mV linear input range on a few microamps.

```
 TIA outputs                     karlin
 TOUT_P --> INP --[R_F]--+                                      core
 TOUT_N --> INN --[R_F]--+--> ota --> VINT --+-- Cint 20 pF -- VSS
                    C_F  |    SA | SB        |
                         |    pres           v
 TIN_P <-- CORP <--+     |                  buf
 TIN_N <-- CORN <--+-- steer <-- VCTL <------+
                   tail 48 uA
 IREF 2 uA --> bias --> every block's bias current
```

## Results

The figures below are from schematics with estimated wire loads, taken from spec/table.md of the CI run of 2026-12-23 (.ci/run, whose `signoff run signoff/karlin.toml` ended in SIGNOFF OPEN, five corners, 40 mismatch samples for the offset). No part of karlin is drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator unity-gain frequency with its 20 pF cap_cmim | at least 20, at most 80 | 28.572 | kHz | ss_hot | 28.572 | 44.674 | met on the schematic |
| Differential input where incremental Gm is 10% below its zero-input value, smaller side | at least 400 | 708.18 | mV | ff_cold | 708.18 | 838.79 | met on the schematic |
| HD3 of the integrator current at 400 mVpp differential, from the DC transfer | at most -40 | -66.059 | dBc | ff_cold | -68.252 | -66.059 | met on the schematic |
| Input offset sigma, untrimmed, mismatch at typical | at most 6 | 3.3264 | mV | tt, sigma of 40 samples | 3.3264 | 3.3264 | met on the schematic |
| Positive differential correction current over the buffer's output range, 3.0 V supply | at least 35 | 46.687 | uA | ff_hot vdd=3.0 | 46.687 | 46.947 | met on the schematic |
| Negative differential correction current (magnitude) over the buffer's output range, 3.0 V supply | at least 35 | 49.286 | uA | ss_hot vdd=3.0 | 49.286 | 50.791 | met on the schematic |
| Rejection from the supply rail to the buffer output at 100 kHz, loop closed | at least 30 | 51.593 | dB | ff_cold | 51.593 | 55.878 | met on the schematic |
| Supply current including the steering tail, idle, from a transient | at most 180 | 116.21 | uA | tt | 116.21 | 116.21 | met on the schematic |
| Mean TIA output after settling with +35 uA and -35 uA imbalance and data, typical | at most 10 | 0.029172 | mV | tt | 0.029172 | 0.029172 | met on the schematic |
| Mean TIA output after settling with +35 uA and -35 uA imbalance and data, every corner | at most 10 | 0.2579 | mV | ff_hot | 0.011375 | 0.2579 | met on the schematic |
| Supply ramp start to the loop held within 10 mV of balance, +35 uA imbalance and data running | at most 200 | 71.12 | us | ss_cold | 40.64 | 71.12 | met on the schematic |
| Buffer phase margin as a unity-gain follower with its steering-pair load | at least 45 | 79.74 | deg | ff_cold | 79.74 | 82.384 | met on the schematic |
| DC-restore loop phase margin through the TIA model | at least 60 | 82.998 | deg | ff_cold | 82.998 | 85.277 | met on the schematic |
| Model against transistors on integrator unity-gain frequency, magnitude of the error | at most 10 |  | % |  |  |  | not measured |
| Rail rejection at 1 MHz | at least 30 | 52.637 | dB | ss_hot | 52.637 | 55.4 | met on the schematic (stretch) |
| HD3 of the integrator current at 800 mVpp differential, on the model | at most -40 |  | dBc |  |  |  | not measured (stretch) |

Reported figures, from `signoff sim signoff/karlin.toml BENCH --corner CORNER` runs of the ugf bench at each corner and of the corr bench at each corner at 3.0 V (schematics, 2026-12-23):

| Figure | Over the five corners | Bench |
|---|---|---|
| Integrator DC gain (a0_db) | 87.1-89.0 dB | ugf |
| Input filter corner (filter_khz) | 333-498 kHz | ugf |
| Reference side's current at VINT = 0 | 46.7-46.9 uA | corr |
| Smallest steering or tail V_DS at +-35 uA | 0.165 V (tail, ff_hot) | corr |
| Steering G_s at balance | 160-202 uS | corr |
| Tail node at balance | 0.23-0.28 V | corr |

The loop bench takes under 2 minutes a corner on one thread (1 min 47 s at tt, `signoff sim signoff/karlin.toml loop --corner tt`, 2026-12-23). At tt it reports wander_mv = 36.0 mV, the pattern wander that the scaled data rate brings and that is never judged.

Open items, including every part that is not built yet, are listed in signoff/pending and printed by every CI run.

## Blocks

| Block | File | Subcircuit ports |
|---|---|---|
| Transconductor | cells/ota.spice | VDD VSS INP INN OUT SA SB PB |
| Pseudo-resistor | cells/pres.spice | A B VDD VSS PB NB |
| Bias | cells/bias.spice | VDD VSS IREF PB NB IBUF ISTEER |
| Buffer | cells/buf.spice | VDD VSS INP INM OUT IBIAS |
| Steering pair | cells/steer.spice | VDD VSS CTL OUTP OUTN IBIAS |
| Core | cells/core.spice | VDD VSS IREF INP INN VINT IBUF ISTEER |
| Top level | cells/karlin.spice | VDD VSS IREF INP INN CORP CORN |

The core holds the input filter (R_F of rppd and C_F of cap_cmim, about 400 kHz), the transconductor, the pseudo-resistor, the bias block and Cint as four 5 pF cap_cmim units. The top level joins the core, the buffer (as a follower) and the steering pair, with estimated wire loads on the nets between them.

- Each input PMOS sits in its own n-well with its bulk on the other device's source. The pseudo-resistor between the two sources is two composite blocks in opposite series, each a wide short device and a narrow long one with their bulk on their junction. Its gate comes from a diode-connected copy of the narrow device, fed by matched 3 uA source and sink currents.
- Every OTA mirror is cascoded, so the integrator's DC gain stays above 87 dB and the loop's residual stays under 0.3 mV at every corner.
- The steering pair's reference gate VREFS comes from a scaled replica of one half, which holds the tail node at 0.23-0.28 V at balance.
- The buffer has complementary input pairs, a folded cascode summing stage, floating class-AB control and one Miller capacitor on the NMOS output gate. The PMOS output gate has its capacitor to VDD, which keeps the rail ripple out of the summing node.

The benches are plain ngspice decks in benches/, with a shared TIA model (benches/tia.spice: 5 kOhm differential, 100 Ohm and 0.4 pF inputs at vtin, 50 Ohm outputs at vtcm). The ugf, lin and psrr rows are bound on the extracted core. Until the core is drawn they run on its schematic, and the extracted runs are listed as open. `make tables DEV=pmos L=20u` writes gm/ID, gm/gds and Cgg/gm tables of one device into build/tables/. Design failures met on the way are in notes/, and the review findings with their status are in doc/design_review.rst.

## Use

The main job runs every bench at one corner, moved to a supply and temperature if asked:

    make sim CORNER=ss VDD=3.0 TEMP=0

The tests run pytest on the measurement scripts, then `signoff run` on every configuration in signoff/:

    make test

The project needs ngspice 45, Python 3 with numpy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. .ci/run installs the Python packages, clones the project afresh and runs `make test` with an empty HOME.
