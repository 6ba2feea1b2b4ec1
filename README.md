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

The figures below are from schematics with estimated wire loads, taken from spec/table.md of the CI run of RUN_DATE (`signoff run signoff/karlin.toml`, five corners, 40 mismatch samples for the offset). No part of karlin is drawn yet.

RESULTS_TABLE

The loop bench takes LOOP_TIME a corner on one thread (RUN_DATE, tt, `signoff sim signoff/karlin.toml loop --corner tt`).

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
- Every OTA mirror is cascoded, so the integrator's DC gain stays near 88 dB and the loop's residual stays in the tens of microvolts.
- The steering pair's reference gate VREFS comes from a scaled replica of one half, which holds the tail node at 0.23-0.28 V at balance.
- The buffer has complementary input pairs, a folded cascode summing stage, floating class-AB control and one Miller capacitor on the NMOS output gate. The PMOS output gate has its capacitor to VDD, which keeps the rail ripple out of the summing node.

The benches are plain ngspice decks in benches/, with a shared TIA model (benches/tia.spice: 5 kOhm differential, 100 Ohm and 0.4 pF inputs at vtin, 50 Ohm outputs at vtcm). The ugf, lin and psrr rows are bound on the extracted core. Until the core is drawn they run on its schematic, and the extracted runs are listed as open. `make tables DEV=pmos L=20u` writes gm/ID, gm/gds and Cgg/gm tables of one device into build/tables/. Design failures met on the way are in notes/, and the review findings with their status are in doc/design_review.rst.

## Use

The main job runs every bench at one corner, moved to a supply and temperature if asked:

    make sim CORNER=ss VDD=3.0 TEMP=0

The tests run pytest on the measurement scripts, then `signoff run` on every configuration in signoff/:

    make test

The project needs ngspice 45, Python 3 with numpy and pytest, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. .ci/run installs the Python packages, clones the project afresh and runs `make test` with an empty HOME.
