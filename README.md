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

## Macro

![karlin macro](doc/karlin_layout.png)

karlin is one macro of 437.6 x 146.7 um (64,203 um^2), drawn by layout/karlin.py from the drawn core, buffer and steering pair. The four pins that face the TIA sit together on the bottom edge, and the supplies are TopMetal2 straps. build/layout/karlin.lef is its abstract, with each pin on its own metal and obstructions over the rest.

| Pin | Metal | Side | Direction |
|---|---|---|---|
| VDD | TopMetal2 | top | inout |
| VSS | TopMetal2 | bottom | inout |
| IREF | Metal5 | top | input |
| INP | Metal3 | bottom | input |
| INN | Metal3 | bottom | input |
| CORP | Metal3 | bottom | output |
| CORN | Metal3 | bottom | output |
| RANGE | Metal3 | top | input |
| SLEEP | Metal3 | top | input |

signoff/top.toml judges the macro alone: DRC (0 errors), LVS of the whole IP (244 devices and 9 ports match), its extraction (2,484 fF of wiring), its LEF and the rail rejection on its extraction (44.6-45.8 dB at 100 kHz). It ended in SIGNOFF PASS in the CI run at commit 2a251d6. The pin table is taken from the LEF of that run's layout (runs/ci/pins.csv).

## Ports

| Port | Kind | Range | Use |
|---|---|---|---|
| VDD | supply | 3.0-3.6 V, 50 mVpp of logic ripple | every block |
| VSS | ground | 0 V | ground and substrate |
| IREF | current input | 2 uA +-10%, sunk into an NMOS diode | every bias current derives from it |
| INP, INN | inputs | common mode 1.1-1.3 V, +-400 mV differential linear, +-1 V tolerated | TIA outputs |
| CORP, CORN | current outputs | 0.75-1.0 V, 0-48 uA each, 48 uA together | TIA inputs |
| RANGE | static 3.3 V CMOS input | VSS: f_u 20-80 kHz. VDD: G_m and f_u halved. An open pin is held at VSS | second corner range, for a 10 kOhm TIA or a lower loop corner |
| SLEEP | static 3.3 V CMOS input | VSS: running. VDD: every current off, C_int held. An open pin is held at VSS | power-down with a wake-up within 10 us |

The tail and every bias current follow IREF, so the rows at the ends of its range (1.8 uA and 2.2 uA) hold the correction range, the start-up and the loop corner. The start-up drive row stays at 2 uA, because a 43.2 uA tail can't leave 43 uA on the reference side.

## SLEEP

SLEEP powers karlin down with C_int held, so that the loop is back within microseconds with the imbalance already nulled, where a cold start takes 29-52 us. cells/powerdown.spice, in the core, is its conditioner.

- A Schmitt trigger reads the pin (about 0.64 VDD rising and 0.55 VDD falling on the schematic), and six long NMOS in series with their gates on VDD hold an open pin at VSS, so an open pin runs the loop. Every switch of the mode is driven from the trigger, never from the pin.
- On entry HOLD rises within nanoseconds and opens the hold switches on VINT and on the steering pair's reference gate. OFF follows from a delayed copy about 250 ns later and takes every bias off: IREF's diode is bypassed to VSS, PB, the cascode gates, the PMOS mirror gate and the buffer's PMOS gates go to VDD, NB, the NMOS bias gates and the class-AB gates to their rails, and the buffer's output and the steering tail's gate to VSS.
- On exit OFF falls at once, and HOLD falls after a one-sided delay (twelve long NMOS in series on 2 pF, 4-5 us), timed from the trigger and reset at once on entry. Until then the OTA's output is parked on VCTL, a copy of VINT, so that no charge moves into C_int when the hold closes.
- In power-down CORP and CORN carry no current, so the TIA inputs lose the tail's 48 uA of common-mode sink (47.1-47.3 uA over the corners) as well as the correction. The receiver's common-mode loop must take that step. The reference may keep flowing into IREF, which then sits at 1.3-2.2 mV, and the pull-down takes 1.1-2.6 uA from the SLEEP pin's driver while it is high.

The SLEEP rows of the CI run at commit 2a251d6, on the macro's extraction (sleep, sleepstart and sleepopen benches; the reference flows from a supply of its own, so the power-down current is the current out of VDD alone):

| Row | Limit | Worst | Where |
|---|---|---|---|
| sleep_idd: current out of VDD in power-down, 10 ns edges and 50 us ramps | at most 1 uA | 1.04 nA | ff_hot |
| sleep_corp: current of CORP in power-down | at most 1 nA | 0.655 nA | ff_hot |
| sleep_corn: current of CORN in power-down | at most 1 nA | 0.28 pA | ss_hot |
| sleep_wake: SLEEP falling through VDD/2 after 1 ms to the TIA output within 10 mV, +35 uA | at most 10 us | 1.45 us (10 ns edges); 0.05 us (50 us ramps) | ss_hot; ss_cold |
| sleep_start: SLEEP high through the supply ramp, released 50 us later, to balance | at most 200 us | 51.5 us | ss_hot |
| sleep_open: mean TIA output with SLEEP open | at most 10 mV | 0.29 mV | ff_hot |

With 50 us ramps the trigger switches above VDD/2, so the output is back before the pin crosses VDD/2 and the row reads 0 to 0.05 us; counted from where SLEEP leaves VDD it is 21.9-24.6 us. VINT droops by -127 to +21 uV over the 1 ms and moves by about -1.1 mV on entry, which the buffer's input charge gives back on exit. When the hold closes, the coupling of HOLDB into VCTL still puts a spike of about 7 mV and 2 ns on the TIA output (7.1 mV at ff_hot, from runs of the sleep bench on the extraction at tt, ff_hot and ss_cold before the CI run), inside the row's band. The datasheet has the rows per corner and the wake-up at every corner.

## Results

The figures below are from spec/table.md of `signoff run signoff/karlin.toml` and `signoff run signoff/top.toml` in the CI run at commit 2a251d6 (2026-12-24, five corners, 40 mismatch samples for each offset row), which ended in SIGNOFF PASS for both. Every bench that instantiates karlin (psrr, idd, loop, loopstab, rangestep, sleep, sleepstart, sleepopen) simulates the macro's flat extraction (Magic, capacitance only), with every wire between the blocks and to the pins. Every bench of one block (ugf, lin, offset, corr, noise, bufstab) simulates that block's own extraction. The last column names the view each row ran on, from runs/ci/values.csv. Rows with iref in their place ran with IREF at 1.8 uA and 2.2 uA, rows with range=1 at RANGE high, rows with rt=10k with a 10 kOhm TIA (and the loop's data at +-40 uA), rows with edge=10n or edge=50u with SLEEP edges of 10 ns or 50 us ramps, and every other row at 2 uA, RANGE low, SLEEP low and the 5 kOhm bench TIA.

| Configuration | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|---|
| karlin | Integrator unity-gain frequency with its 20 pF cap_cmim | at least 20, at most 80 | 72.374 | kHz | ff_cold | 46.395 | 72.374 | met | extracted core and buffer |
| karlin | Differential input where incremental Gm is 10% below its zero-input value, smaller side | at least 400 | 509.86 | mV | ff_cold | 509.86 | 629.96 | met | extracted core |
| karlin | HD3 of the integrator current at 400 mVpp differential, from the DC transfer | at most -40 | -60.305 | dBc | ff_cold | -63.306 | -60.305 | met | extracted core |
| karlin | Input offset sigma, untrimmed, mismatch at typical | at most 6 | 2.0936 | mV | tt, sigma of 40 samples | 2.0936 | 2.0936 | met | extracted core |
| karlin | Positive differential correction current over the buffer's output range, 3.0 V supply | at least 35 | 46.683 | uA | ff_hot vdd=3.0 | 46.683 | 46.954 | met | extracted core, buffer and steering pair |
| karlin | Negative differential correction current (magnitude) over the buffer's output range, 3.0 V supply | at least 35 | 49.288 | uA | ss_hot vdd=3.0 | 49.288 | 50.789 | met | extracted core, buffer and steering pair |
| karlin | Rejection from the supply rail to the buffer output at 100 kHz, loop closed | at least 30 | 44.619 | dB | ff_cold | 44.619 | 46.235 | met | extracted macro |
| karlin | Supply current including the steering tail, idle, from a transient | at most 180 | 125.83 | uA | tt | 125.83 | 125.83 | met | extracted macro |
| karlin | Mean TIA output after settling with +35 uA and -35 uA imbalance and data, typical | at most 10 | 0.032104 | mV | tt | 0.032104 | 0.032104 | met | extracted macro |
| karlin | Mean TIA output after settling with +35 uA and -35 uA imbalance and data, every corner | at most 10 | 0.29786 | mV | ff_hot | 0.022413 | 0.29786 | met | extracted macro |
| karlin | Supply ramp start to the loop held within 10 mV of balance, +35 uA imbalance and data running | at most 200 | 50.8 | us | ss_cold | 30.48 | 50.8 | met | extracted macro |
| karlin | Buffer phase margin as a unity-gain follower with its steering-pair load | at least 45 | 78.49 | deg | ff_cold | 78.49 | 81.442 | met | extracted core, buffer and steering pair |
| karlin | DC-restore loop phase margin through the TIA model | at least 60 | 74.755 | deg | ff_cold | 74.755 | 79.34 | met | extracted macro |
| karlin | Model against transistors on integrator unity-gain frequency, magnitude of the error | at most 10 | 0.78692 | % | ff_cold | 0.54981 | 0.78692 | met | model fitted from the extracted core, buffer and steering pair |
| karlin | Rail rejection at 1 MHz | at least 30 | 51.744 | dB | ff_cold | 51.744 | 56.19 | met (stretch) | extracted macro |
| karlin | HD3 of the integrator current at 800 mVpp differential, on the model | at most -40 | -47.341 | dBc | ff_cold | -50.674 | -47.341 | met (stretch) | model fitted from the extracted core, buffer and steering pair |
| karlin | Supply ramp start to the loop held within 10 mV of balance, at each end of the reference current's +-10% | at most 200 | 71.12 | us | ss_cold iref=1.8u | 20.32 | 71.12 | met | extracted macro |
| karlin | Mean TIA output after settling with +35 uA and -35 uA imbalance and data, at RANGE high with a 10 kOhm TIA | at most 10 | 0.30234 | mV | ff_hot range=1 rt=10k | 0.021632 | 0.30234 | met | extracted macro |
| karlin | Supply ramp start to the loop held within 10 mV of balance, at RANGE high with a 10 kOhm TIA | at most 200 | 60.96 | us | ss_hot range=1 rt=10k | 30.48 | 60.96 | met | extracted macro |
| karlin | Current out of VDD in power-down, SLEEP high for 1 ms | at most 1 | 0.0010422 | uA | ff_hot edge=10n | 5.4111e-06 | 0.0010422 | met | extracted macro |
| karlin | Current of CORP in power-down (magnitude) | at most 1 | 0.6554 | nA | ff_hot edge=10n | 0.0090261 | 0.6554 | met | extracted macro |
| karlin | Current of CORN in power-down (magnitude) | at most 1 | 0.00027555 | nA | ss_hot edge=50u | 0.00018845 | 0.00027555 | met | extracted macro |
| karlin | SLEEP falling through VDD/2 after 1 ms of power-down to the TIA output held within 10 mV of its settled value, +35 uA, with 10 ns edges and 50 us ramps | at most 10 | 1.4519 | us | ss_hot edge=10n | 0 | 1.4519 | met | extracted macro |
| karlin | Cold start with SLEEP high through the supply ramp: release 50 us after the ramp to the TIA output held within 10 mV, +35 uA | at most 200 | 51.52 | us | ss_hot | 29.468 | 51.52 | met | extracted macro |
| karlin | Mean TIA output with SLEEP left open, from the closed loop's operating point at +35 uA | at most 10 | 0.28919 | mV | ff_hot | 0.020091 | 0.28919 | met | extracted macro |
| karlin | DC-restore loop corner at balance, with the bench TIA (5 kOhm) | at least 20, at most 80 | 72.723 | kHz | ff_cold | 37.319 | 72.723 | met | extracted macro |
| karlin | DC-restore loop corner at +35 uA of imbalance, with the bench TIA (5 kOhm) | at least 20, at most 80 | 27.466 | kHz | ss_hot | 27.466 | 54.612 | met | extracted macro |
| karlin | DC-restore loop corner at -35 uA of imbalance, with the bench TIA (5 kOhm) | at least 20, at most 80 | 29.43 | kHz | ss_hot | 29.43 | 58.42 | met | extracted macro |
| karlin | Positive differential correction current at 3.0 V, at each end of the reference current's +-10% | at least 35 | 41.793 | uA | ff_hot iref=1.8u vdd=3.0 | 41.793 | 51.695 | met | extracted core, buffer and steering pair |
| karlin | Negative differential correction current (magnitude) at 3.0 V, at each end of the reference current's +-10% | at least 35 | 44.575 | uA | ss_hot iref=1.8u vdd=3.0 | 44.575 | 55.562 | met | extracted core, buffer and steering pair |
| karlin | DC-restore loop corner at balance, at each end of the reference current's +-10% | at least 20, at most 80 | 77.983 | kHz | ff_cold iref=2.2u | 34.325 | 77.983 | met | extracted macro |
| karlin | DC-restore loop corner at +35 uA of imbalance, at each end of the reference current's +-10% | at least 20, at most 80 | 20.494 | kHz | ss_hot iref=1.8u | 20.494 | 64.309 | met | extracted macro |
| karlin | DC-restore loop corner at -35 uA of imbalance, at each end of the reference current's +-10% | at least 20, at most 80 | 23.233 | kHz | ss_hot iref=1.8u | 23.233 | 67.347 | met | extracted macro |
| karlin | Integrator unity-gain frequency at RANGE high | at least 10, at most 40 | 36.589 | kHz | ff_cold range=1 | 23.399 | 36.589 | met | extracted core and buffer |
| karlin | Differential input where incremental Gm is 10% below its zero-input value, smaller side, at RANGE high | at least 400 | 509.87 | mV | ff_cold range=1 | 509.87 | 629.99 | met | extracted core |
| karlin | HD3 of the integrator current at 400 mVpp differential, from the DC transfer, at RANGE high | at most -40 | -60.305 | dBc | ff_cold range=1 | -63.306 | -60.305 | met | extracted core |
| karlin | Input offset sigma, untrimmed, mismatch at typical, at RANGE high | at most 6 | 2.5096 | mV | tt range=1, sigma of 40 samples | 2.5096 | 2.5096 | met | extracted core |
| karlin | DC-restore loop corner at balance, at RANGE high with a 10 kOhm TIA | at least 20, at most 80 | 72.72 | kHz | ff_cold range=1 rt=10k | 37.305 | 72.72 | met | extracted macro |
| karlin | DC-restore loop corner at +35 uA of imbalance, at RANGE high with a 10 kOhm TIA | at least 20, at most 80 | 27.452 | kHz | ss_hot range=1 rt=10k | 27.452 | 54.58 | met | extracted macro |
| karlin | DC-restore loop corner at -35 uA of imbalance, at RANGE high with a 10 kOhm TIA | at least 20, at most 80 | 29.43 | kHz | ss_hot range=1 rt=10k | 29.43 | 58.424 | met | extracted macro |
| karlin | DC-restore loop phase margin at RANGE high with a 10 kOhm TIA | at least 60 | 74.879 | deg | ff_cold range=1 rt=10k | 74.879 | 79.388 | met | extracted macro |
| karlin | DC-restore loop corner at balance, at RANGE high with a 10 kOhm TIA, at each end of the reference current's +-10% | at least 20, at most 80 | 77.98 | kHz | ff_cold iref=2.2u range=1 rt=10k | 34.312 | 77.98 | met | extracted macro |
| karlin | DC-restore loop corner at +35 uA of imbalance, at RANGE high with a 10 kOhm TIA, at each end of the reference current's +-10% | at least 20, at most 80 | 20.479 | kHz | ss_hot iref=1.8u range=1 rt=10k | 20.479 | 64.277 | met | extracted macro |
| karlin | DC-restore loop corner at -35 uA of imbalance, at RANGE high with a 10 kOhm TIA, at each end of the reference current's +-10% | at least 20, at most 80 | 23.234 | kHz | ss_hot iref=1.8u range=1 rt=10k | 23.234 | 67.348 | met | extracted macro |
| karlin | Integrator unity-gain frequency with the RANGE pin left open | at least 20, at most 80 | 72.374 | kHz | ff_cold range_open=1 | 46.395 | 72.374 | met | extracted core and buffer |
| karlin | Largest move of the 100 ns mean of the TIA output when RANGE is toggled in the settled loop at +35 uA, 10 ns and 1 us edges and 50 us ramps | at most 10 | 3.0667 | mV | ff_hot | 2.0108 | 3.0667 | met | extracted macro |
| karlin | Largest move of the 100 ns mean of the TIA output when RANGE is toggled in the settled loop at +35 uA, with a 10 kOhm TIA | at most 10 | 6.099 | mV | ff_hot rt=10k | 4.0077 | 6.099 | met | extracted macro |
| karlin | Model against transistors on integrator unity-gain frequency at RANGE high, magnitude of the error | at most 10 | 0.44475 | % | ff_hot | 0.3381 | 0.44475 | met | model fitted from the extracted core, buffer and steering pair |
| karlin | Reference side's current at VINT = 0, 3.0 V supply | at least 43 | 46.683 | uA | ff_hot vdd=3.0 | 46.683 | 46.954 | met | extracted core, buffer and steering pair |
| karlin | Capacitance on the transconductor's source node SA, from the extracted core | at most 500 | 251.2 | fF | ff_hot | 193.7 | 251.2 | met | extracted core and buffer |
| karlin | Capacitance on the transconductor's source node SB, from the extracted core | at most 500 | 252.25 | fF | ff_hot | 194.31 | 252.25 | met | extracted core and buffer |
| karlin | Differential noise current of the correction outputs at 1 MHz at balance, into AC-grounded TIA inputs | at most 10 | 8.5297 | pA/rtHz | ff_hot | 6.5615 | 8.5297 | met | extracted core, buffer and steering pair |
| karlin | Integrator unity-gain frequency of the fitted model, from the transistors' DC transfer and the netlist's capacitors | at least 20, at most 80 | 72.87 | kHz | ff_cold | 46.582 | 72.87 | met | model fitted from the extracted core, buffer and steering pair |
| top | Rejection from the supply rail to the buffer output at 100 kHz, loop closed, on the extracted macro | at least 30 | 44.619 | dB | ff_cold | 44.619 | 46.235 | met | extracted macro |

Reported figures from the CI run at commit 2bd9fb8, before SLEEP (IREF 2 uA and RANGE low unless named). This table and the paragraphs after it were not regenerated from the run at commit 2a251d6; doc/datasheet.md quotes that run, and the rows above are from it:

| Figure | Over the five corners | Bench and view |
|---|---|---|
| Integrator DC gain (a0_db) | 86.8-91.4 dB, and 86.8-91.5 dB at RANGE high | ugf, extracted core and buffer |
| Input filter corner (filter_khz) | 329-490 kHz | ugf, extracted core and buffer |
| Reference side's current at VINT = 0, 3.0 V | 46.7-47.0 uA, and 41.8-51.7 uA over IREF 1.8-2.2 uA | corr, extracted blocks |
| Smallest steering or tail V_DS at +-35 uA, 3.0 V | 0.165 V (tail, ff_hot), and 0.141 V at IREF 1.8 uA | corr, extracted blocks |
| Steering G_s at balance | 161-202 uS, and 156-207 uS over IREF 1.8-2.2 uA | corr, extracted blocks |
| Tail node at balance | 0.23-0.28 V | corr, extracted blocks |
| Capacitance added to the TIA input at balance, CORP and CORN (ccorp_ff, ccorn_ff) | 65.2-68.9 fF and 70.7-77.4 fF | psrr, extracted macro |
| The same for the steering pair alone | 64.0-67.8 fF and 69.8-76.2 fF | corr, extracted blocks |
| Correction noise current at 1 MHz, balance, integrator in the loop (inoise1m_pa) | 6.8-8.8 pA/rtHz | psrr, extracted macro |
| Correction noise current at 1 MHz, +35 uA, VINT held (in1m_pos_pa) | 7.8-9.6 pA/rtHz | noise, extracted blocks |
| Correction noise current at 100 MHz, balance (in100m_bal_pa) | 2.9-3.4 pA/rtHz | noise, extracted blocks |
| Correction noise current from 100 kHz to 1 GHz, balance (irms_bal_na) | 89-102 nA rms | noise, extracted blocks |
| Rail rejection at 100 kHz at balance (psrr100k_bal_db) | 47.3-47.8 dB | psrr, extracted macro |
| Rail's coupling into the differential correction current at 100 kHz and 1 MHz (icoup100k_na, icoup1m_na) | 319-352 nA/V and 1.16-1.33 uA/V | psrr, extracted macro |
| Loop phase margin at balance, +35 uA and -35 uA (worst of the three is loop_pm) | 74.7-79.3, 78.5-82.2 and 77.7-81.6 deg | loopstab, extracted macro |
| The same over IREF 1.8-2.2 uA | 74.1-79.9, 76.8-84.0 and 76.2-83.2 deg | loopstab, extracted macro |
| The same at RANGE high with a 10 kOhm TIA | 74.9-79.4, 78.6-82.2 and 77.8-81.6 deg | loopstab, extracted macro |
| Loop residual and start-up over IREF 1.8-2.2 uA | at most 0.39 mV (1.8 uA) and 20.3-71.1 us | loop, extracted macro |
| Loop residual and start-up at RANGE high with a 10 kOhm TIA | at most 0.30 mV (ff_hot) and 30.5-61.0 us | loop, extracted macro |
| TIA output move when RANGE is toggled, per edge, 5 kOhm and 10 kOhm | 1.9-3.0 mV and 3.7-6.1 mV | rangestep, extracted macro |

"Extracted blocks" is the core, the buffer and the steering pair, each its own extraction, joined in the deck. The noise bench holds VINT with a noiseless source, so the integrator's own noise is not in it. It is small at 1 MHz but not at 100 kHz, so the 100 kHz densities it prints are lower bounds, and psrr reads the noise with the integrator in the loop (29-38 pA/rtHz at 100 kHz). The source-node capacitance is taken from an AC probe at 10 MHz on the extracted core. Magic's extraction has no n-well to substrate capacitance, and the wells on SA (92.7 um^2) and SB (185.4 um^2) add to it by that much junction area.

### What the wiring changed

Before the macro was drawn, cells/karlin.spice joined the blocks' extractions with estimated wire loads (50 fF on VCTL, 40 fF on CORP and CORN, 20 fF on IBUF and ISTEER). `make wireload` ran psrr and loopstab on that netlist at commit 4dfbfc8 (runs/wireload/figures.csv), and the macro's extraction moved the figures as follows, worst over the corners:

| Figure | Estimated wire loads | Extracted macro | Change |
|---|---|---|---|
| Rail rejection at 100 kHz | 46.19-47.20 dB | 46.11-47.12 dB | -0.08 dB |
| Loop corner at balance, +35 uA and -35 uA | 27.50-72.84 kHz | 27.49-72.81 kHz | at most -0.04 kHz |
| Loop phase margin | 74.75-79.34 deg | 74.75-79.34 deg | under 0.01 deg |
| Capacitance at CORP and CORN | 104.0-116.3 fF | 65.2-77.4 fF | -38.9 fF |
| Correction noise at 1 MHz, integrator in the loop | 6.76-8.81 pA/rtHz | 6.76-8.80 pA/rtHz | under 0.002 pA/rtHz |

CORP and CORN run 12.8 um each from the steering pair to their pins, so the routing adds about 1 fF to what the pair alone gives, where 40 fF had been assumed. The datasheet gives the table per corner.

The rail rejection at 100 kHz fell from 51.9 dB (worst, CI at commit f3b473e) to 46.2 dB with RANGE (CI at commit 724b5d0), because the kick capacitor ties pd to VSS while RANGE is low. A schematic run without the capacitor gives 53.1-59.4 dB over the corners (the design review's section on the RANGE design). On the macro it is 46.1 dB, 16 dB above the specification's 30 dB. In the same run the loop bench reports wander_mv = 55.4 mV at tt, the pattern wander that the scaled data rate brings and that is never judged. The rail couples 344 nA/V into the differential correction current at 100 kHz at tt, so 50 mVpp of ripple moves the TIA's output by about 0.09 mVpp through 5 kOhm.

In the CI run at commit 2bd9fb8 the integrator's G_m at zero input at RANGE high is exactly half its RANGE low value at every corner (lin), f_u is 0.504-0.506 of it (ugf), and the model bench fits a ratio of 0.500. The loop corners with the 10 kOhm TIA at RANGE high equal those of the 5 kOhm TIA at RANGE low within 0.1%, so they sit at the same two ends of the band, on the macro 20.50 kHz at ss_hot, +35 uA and IREF 1.8 uA, and 78.07 kHz at ff_cold, balance and IREF 2.2 uA.

Each block's shortest bench was also run at the crossings of the specification's ranges (slow and cold, fast and hot at 3.0 V, slow devices with bcs passives and fast devices with wcs passives), with every block extracted and the estimated wire loads, at commit 724b5d0: ugf, lin, loopstab and rangestep, each at every condition that its rows set, RANGE high and the 10 kOhm TIA among them. Every row was met there. The table is in runs/crossings.md. They were not run again on the macro.

### CI time

The CI run (.ci/run in a fresh clone with an empty HOME, at commit 2a251d6, 2026-12-24) took 37 min 12 s of wall time on 8 cores, with nothing else running. That is over the 30-minute aim, and signoff/pending keeps it open as ci-time. It ended with SIGNOFF PASS for signoff/karlin.toml, top.toml, core.toml, buf.toml and steer.toml, the six planted faults caught, make antenna clean on all four drawn cells, and 319 pytest cases passed. runs/ci holds its tables and the small curves of the datasheet, taken by `make records RUNS=build/ci/signoff` (with `--commit 2a251d6`, because later commits change only records, documents and notes). signoff/pending lists what is open, and every CI run prints it. The datasheet, doc/datasheet.md with its plots, is generated by `make datasheet` from runs/ci, runs/wireload and the long records, and says which run each figure comes from.

Seconds of each deck per corner in that run, summed over its runs (`make runtimes`, from runs/ci/runtimes.csv; a run's time runs from signoff's launch of it to the last write of its logs, one core each):

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Runs | Total (s) |
|---|---|---|---|---|---|---|---|
| bufstab | 14 | 37 | 12 | 16 | 11 | 5 | 90 |
| corr | 33 | 79 | 35 | 40 | 33 | 15 | 219 |
| idd | 8.9 |  |  |  |  | 1 | 8.9 |
| lin | 14 | 18 | 11 | 11 | 11 | 10 | 65 |
| loop | 1,555 | 3,352 | 1,389 | 1,647 | 1,462 | 20 | 9,406 |
| loopstab | 151 | 382 | 147 | 180 | 136 | 30 | 996 |
| model | 74 | 160 | 64 | 93 | 72 | 5 | 463 |
| noise | 11 | 24 | 10 | 12 | 9.6 | 5 | 67 |
| offset | 503 |  |  |  |  | 80 | 503 |
| psrr | 20 | 62 | 17 | 33 | 16 | 5 | 149 |
| rangestep | 137 | 248 | 107 | 133 | 103 | 10 | 728 |
| sleep | 192 | 416 | 167 | 227 | 136 | 10 | 1,138 |
| sleepopen | 3.5 | 11 | 3.7 | 4.1 | 3.3 | 5 | 26 |
| sleepstart | 32 | 80 | 30 | 34 | 26 | 5 | 202 |
| ugf | 20 | 43 | 22 | 20 | 19 | 15 | 124 |
| psrr (top) | 22 | 62 | 20 | 33 | 17 | 5 | 154 |
| lin (core) | 5.8 | 8.4 | 5.5 | 5.8 | 4.9 | 5 | 30 |
| bufstab (buf) | 1.5 | 1.5 | 1.1 | 1.3 | 1.6 | 5 | 7.0 |
| corr (steer) | 1.7 | 1.6 | 1.2 | 1.7 | 1.2 | 5 | 7.4 |
| Every bench | 2,802 | 4,985 | 2,041 | 2,492 | 2,064 | 241 | 14,384 |

241 runs, 14,384 s of CPU time (4 h 0 min), from the signoff runs of signoff/karlin.toml, signoff/top.toml, signoff/core.toml, signoff/buf.toml and signoff/steer.toml at commit 2a251d6.

The karlin configuration's spec check took 30.2 min of the run and its four faults 3.9 min. SLEEP doubled the bench CPU time, from 7,301 s at commit 2bd9fb8. Its own decks cost 1,366 s, and the rest is the larger flat macro: 64 more devices, each with the kit model's internal nodes, and 415 more wiring capacitors. The loop deck went from 224-384 s to 334-850 s a run. On a 20 us stretch of it run alone the Newton iterations and time points are the same as before, while the matrix factorisation takes twice as long at tt and three times as long at ss_cold (notes on the CI time with SLEEP).

## Model

model/karlin.va holds three modules, compiled by OpenVAF into one OSDI library. The integrator is I = G_m0 V_L tanh(p(u) / V_L), where u is the input behind the core's RC filter less its offset and p(u) = u + c3 u^3 + c5 u^5, into C_int with the output resistance r_o that sets the DC gain. The buffer is a tanh-limited transconductor into one internal node, which gives its A_0, unity-gain frequency and slew rate, with an output resistance and a rail coupling that rises as a one-pole high-pass. The steering pair is G_s with a tanh limit at I_tail.

The model bench (model/bench.py, a command bench of signoff/karlin.toml with the core, buffer and steering pair in its cell list) runs at every corner of CI. It simulates the blocks from the run's own netlists, so the core is its extraction. G_m0, V_L, the polynomial and the offset come from the DC transfer of the lin bench's own deck, r_o from a sweep of VINT, C_int and the filter's R and C from the netlist's own capacitors and resistors (simulated alone at that corner), the buffer's figures from an open-loop AC run, a follower step and a rail AC run, and the steering pair's from a DC sweep. It then compiles the model, runs it, and compares its f_u with the f_u of the ugf bench's own deck, run in the same bench at the same corner, which the fit never reads. The lin and ugf decks run again at RANGE high, and the ratio of the two G_m0 values is the model's gm_ratio; at RANGE high the model scales G_m0 by it and r_o by its inverse (a run with RANGE high gave r_o 2.00-2.06 times its RANGE low value at tt, ss_hot and ff_cold). In the CI run at commit 724b5d0:

| Figure | Over the five corners |
|---|---|
| f_u, transistors and model | 46.4-72.4 kHz and 46.6-72.9 kHz |
| Error of the model's f_u (model_ugf) | 0.44-0.66% |
| f_u at RANGE high, transistors and model | 23.4-36.6 kHz and 23.4-36.7 kHz |
| Error of the model's f_u at RANGE high (model_ugf_range) | 0.23-0.31% |
| G_m0 at RANGE high over RANGE low (gm_ratio) | 0.50000-0.50001 |
| G_m0 from the DC transfer | 6.52-8.35 uS |
| V_L of the tanh | 776-1123 mV |
| Rms error of the fit over +-1 V | 0.005-0.22% of the largest current |
| C_int from the netlist's capacitors | 18.1-22.1 pF |
| HD3 at 800 mVpp on the model (hd3_800, stretch) | -50.7 to -47.3 dBc |
| Buffer A_0, unity-gain frequency and slew rate | 117-122 dB, 5.2-7.9 MHz, 2.5-3.0 V/us |
| Steering G_s and I_tail | 161-202 uS, 50.2-51.0 uA |

The own row model_fu holds the fitted model's f_u within the integrator's 20-80 kHz band, because the long runs use it. At 400 mVpp the model's HD3 is about 3 dB above the transistors' at tt (-58.8 dBc in runs/long/hd3.csv from make long at commit 4f03ec6, against -61.5 dBc from the lin bench in the CI run), because the odd polynomial fits the current, not its third harmonic, so the model's HD3 figures lean to the pessimistic side.

`make model CORNER=ss VDD=3.0 TEMP=0` runs the same bench at that corner and leaves params.json, karlin.model (the .model cards) and karlin.osdi in build/model/.

## Long runs

Records too long for CI are make targets, and runs/long.md keeps what they printed, with the commit and corner of each run and any failure.

`make long CORNER=tt` fits the model at every corner and at the corner given, then runs on the compiled model. Each pattern runs through the whole loop with the bench TIA, with its bits as given and inverted, on three integrators of the same G_m0: the fitted model, the same with its linear range cut to 150 mV (what a smaller poly-degenerated integrator would give), and a linear integrator with the tanh removed. The baseline error is 5 kOhm times the move of the differential correction current. Half the difference of a pattern and its inverse is the linear part, the loop's tracking of the pattern's own content, and half their sum is the even part. What compression adds is the growth of the linear part's peak over the linear integrator. At 1.25 Gb/s each pattern follows PRBS7 at +35 uA of imbalance. At 12.5 Mb/s, where the 400 kHz input filter passes the data, each pattern sits in a clock pattern at balance, and the unbalanced ones are long stretches at five ones in eight. In the run recorded at commit 85d365a (tt, the model fitted on transistors with every block extracted; the sources changed after it only in the RANGE pin's inverter chain and in benches that make long does not run), peaks of the worse polarity:

| Event | Fitted | 150 mV | Linear | Compression adds, fitted and 150 mV |
|---|---|---|---|---|
| 72 identical digits, 1.25 Gb/s | 3.06 mV | 3.02 mV | 3.06 mV | 0.00 mV and -0.03 mV |
| Worst PRBS31 stretch of one loop time constant (3596 bits, disparity -1258), 1.25 Gb/s | 68.4 mV | 56.5 mV | 68.6 mV | -0.09 mV and -8.80 mV |
| 72 identical digits, 12.5 Mb/s | 237.8 mV | 202.7 mV | 238.1 mV | -0.22 mV and -35.4 mV |
| Worst PRBS31 stretch (36 bits, disparity -34), 12.5 Mb/s | 185.7 mV | 125.4 mV | 186.4 mV | -0.69 mV and -61.0 mV |
| Five ones in eight, runs of five ones (720 bits), 12.5 Mb/s | 100.0 mV | 101.2 mV | 100.0 mV | +0.01 mV and +1.21 mV |
| Five ones in eight, runs of ten ones (720 bits), 12.5 Mb/s | 100.1 mV | 110.2 mV | 100.0 mV | +0.13 mV and +10.2 mV |
| Imbalance reversed from +35 uA to -35 uA, back within 10 mV | 12.3 us | 15.1 us | 12.2 us | |

What the records show about the linear range: compression adds baseline error only where the filter passes the data and the data's mean is off one half, and there the 150 mV integrator adds 10.2 mV on runs of ten ones and 1.2 mV on runs of five, while the fitted one adds at most 0.69 mV on any pattern. On patterns that the loop follows as a whole (a long run, or a PRBS31 stretch whose mean is off), a compressing integrator follows less, so the narrow model shows less error there, not more: that lower figure is the loop tracking less, not a better integrator. At 1.25 Gb/s the filter keeps the data away from the transconductor, and compression only lowers the tracking (by 8.8 mV on the 150 mV model on the worst PRBS31 stretch). The even parts are at most 12.2 mV (worst PRBS31 stretch at 1.25 Gb/s) and the linear integrator gives the same, so they come from the rest of the loop, not from the transconductor. The narrow model's current is limited to G_m0 times 150 mV after the imbalance step, which costs it 2.8 us. The linearity sweeps (G_m against input and HD3 against amplitude from 100 to 1000 mVpp at every corner) are in runs/long/gm.csv and runs/long/hd3.csv. HD3 on the model stays below -45.5 dBc up to 900 mVpp, worst over the corners, and reaches -43.5 dBc at 1000 mVpp at ff_cold. The same sweeps at RANGE high are in runs/long/gm_range1.csv and runs/long/hd3_range1.csv. The model keeps V_L and the polynomial at RANGE high and scales G_m0 by the fitted ratio (0.5000 at every corner), so its HD3 is the same at both ranges, which the lin rows at RANGE high confirm on transistors (-60.3 dBc at worst at either range).

`make linerate CORNER=tt` runs 2.032 us (20 periods) of 1.25 Gb/s PRBS7 at +-40 uA per input through the settled loop on transistors, with every block extracted, and again with the pattern inverted and with its mean current alone. It was not rerun after the RANGE change, which split the NMOS mirrors' output stacks. In the runs at commit f3b473e the integrator's mean current moves by 6.19 nA at tt and 4.10 nA at ss_hot, which is the loop's linear answer to the pattern's own content. The part that keeps its sign when the data is inverted, which is what the loop rectifies of the data's edges, is 1.7 pA at tt and 1.0 pA at ss_hot.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, whose first lines say that it is a deliberate test bug. The five circuit faults change the schematic and the layout alike, so LVS still matches and the catch is a figure. In the CI run at commit 2a251d6 all six were caught:

| Fault | Slip | Caught by |
|---|---|---|
| pres_bias_wide (signoff/karlin.toml) | the pseudo-resistor's bias diode drawn at the wide element device's size, 20/1 instead of 5/9 | model_fu: the fitted model's f_u falls to 7.6-11.3 kHz |
| range_inverter_bypass (signoff/karlin.toml) | the second output stacks' foot switches driven from the RANGE pin instead of through the inverter chain, so the mode is inverted | ugf_range: f_u at RANGE high is 46.4-72.4 kHz against at most 40 kHz |
| corp_corn_swap (signoff/karlin.toml) | CORP and CORN swapped where the steering pair meets the pins, in cells/karlin.spice and layout/karlin.py, which makes the loop positive while both correction polarities still reach 35 uA | loop_pm: -100.7 to -105.3 deg against at least 60 deg. corr, on the steering pair alone, can't see it |
| off_offb_swap (signoff/karlin.toml) | OFF and OFFB swapped at the power-down conditioner's last two inverters, so every bias switch sees the opposite mode and karlin is powered down while SLEEP is low | sleep_open: 175 mV at every corner against at most 10 mV |
| bulk_on_own_source (signoff/core.toml) | each input PMOS with its bulk on its own source, which removes the bulk degeneration | lin: 288-368 mV against at least 400 mV |
| bwell_on_sb (signoff/core.toml) | the B input device's well tied to its own source node in the layout only | LVS of the core |

## Layout

Every block is drawn by a short script of its own in layout/, which places the kit's PCells one at a time through the klayout module and wires them with gdstk. layout/kit.py holds what the scripts share: the kit's loading, the layer table, the drawing primitives and tie rows, the transistor helper and a spacing check between nets. layout/karlin.py places the three blocks' GDS as the macro and wires them.

| Block | Script | Size | Area | Devices | DRC | LVS | Wiring extracted |
|---|---|---|---|---|---|---|---|
| Core | layout/core.py | 280.5 x 146.5 um | 41,092 um^2 | 158 | 0 violations | 158 devices and 15 ports match | 1502 fF |
| Buffer | layout/buf.py | 86.0 x 60.4 um | 5,194 um^2 | 44 | 0 violations | 44 devices and 8 ports match | 262.3 fF |
| Steering pair | layout/steer.py | 149.6 x 74.3 um | 11,116 um^2 | 42 | 0 violations | 42 devices and 10 ports match | 570.5 fF |
| Macro | layout/karlin.py | 437.6 x 146.7 um | 64,203 um^2 | 244 | 0 violations | 244 devices and 9 ports match | 2484 fF |

The devices are those that LVS matched, with every multi-finger device counted once. DRC, LVS and the extraction's wiring capacitance are from the checks of each cell's own configuration (signoff/core.toml, buf.toml, steer.toml and top.toml) in the CI run at commit 2a251d6.

### Macro

The core fills the left. The steering pair stands right of it, mirrored so that its outputs face the core, and the buffer sits above the steering pair with its input spines facing the core. A 7.5 um channel between the core and the right column carries RANGE and SLEEP to the top edge, CORP and CORN to the bottom edge, and the four mode lines from the core's edge to the steering pair and the buffer. INP, INN, CORP and CORN lie within 52 um of each other on the bottom edge, VSS is 4.9 um wide there, and VDD is the 12.2 um strap on top. The blocks' own labels are dropped from the copies placed in the macro, because the buffer's INP is the macro's VINT.

- INP and INN leave the filter resistors' heads in Metal2 and drop to the edge in Metal3. INN runs 2 um further left because its head is 2 um lower, so both are 9.53 um long, and they cross once. CORP and CORN follow the same pattern at the steering pair's edge, 12.8 um each.
- VINT leaves the core's VINT track in Metal4 under the Metal5 bottom plate of the INN filter capacitor, rises in the channel and lands on the buffer's INP riser. It stays 3.4 um below the RANGE wire and runs beside no VDD wire, though it crosses five of the core's Metal3 risers at right angles, among them one of VDD and the RANGE inverters' output full.
- VCTL rises in Metal4 from the steering pair's CTL line to the buffer's OUT spine and goes on across the buffer to its INM riser. The same Metal4 line runs left across the channel and drops to the core's park switch.
- HOLD, HOLDB, OFF and OFFB leave the core's right edge in Metal2, run on Metal3 tracks 0.8 um apart in the channel, and enter the steering pair in Metal2. OFF and OFFB go on up to the buffer. SLEEP leaves the core above RANGE and runs up beside it in Metal3.
- IREF runs up in Metal5 and passes the core's Metal5 line of the OTA's output on TopMetal1.
- IBUF and ISTEER leave the core's sinks below its vcp line and run in TopMetal2. ISTEER passes between the two filter capacitors, which it sees alike, and under the VSS strap in TopMetal1.
- VDD is a TopMetal2 strap over the top rungs of the core and the buffer, with a branch down past the buffer to the steering pair's n-well rail. VSS is a TopMetal2 strap down the steering pair's inner edge to the bottom edge, with branches to the buffer's bottom rung and to the core's ring above its filter capacitors.

The psrr row of signoff/top.toml runs on this extraction: 44.6-45.8 dB at 100 kHz over the corners in the CI run at commit 2a251d6, against at least 30 dB required. make antenna found no violation on the macro or on any block in the same run.

### Core

![core layout](doc/core_layout.png)

The core holds the input filter, ota, pres, bias and Cint.

- The input pair is in common centroid, D A B B A D, each device drawn as two one-finger halves. The two A wells are tied to SB and the B well to SA. The dummies have every terminal on SB.
- The NMOS mirrors stand in columns D ad bd ao ax bo bx D, one column a stack: a cascode over its four-device stack over its foot switch, with dummies at both ends of every row. Each output column of the earlier layout is now its two one-finger stacks side by side, and the gap between ad and bd is widened so that bd sits as far from ad as bo from ao (22.16 um), so side B is side A moved by that step and a linear gradient shifts both mirrors alike at either range. Alternating the halves (ao bo ax bx) would leave the output centroids about 11 um off the diodes'.
- The PMOS source stacks of SA and SB are in common centroid, xmsa1 xmsb1 xmsb2 xmsa2 in one row and one orientation, with sa1 on a lane of its own over the B devices.
- The RANGE input (the pull-down and the four inverters) stands at the right edge above the filter capacitors, in a substrate ring and an n-well of its own. The power-down conditioner fills the corner above it: the pin's pull-down and the twelve-device delay stack in three columns of one substrate ring, one NMOS row and one PMOS row, with the 2 pF delay capacitor over it. The hold switch, its dummy and the park switch stand beside Cint's VINT lead, VINT goes straight down to its Metal4 line, and the OTA's output comes to them on Metal5. Their VCTL line runs 2.4 um from HOLDB, because at 0.5 um its edge put a 39 mV, 2 ns glitch on the TIA output when the hold closed (10 fF of coupling). The kick capacitor sits over the PMOS mirror's diode stack beside the pd track, and the complement line reaches it in Metal5 along a VDD tie row, away from VINT and the filtered inputs.
- The two halves of the pseudo-resistor are mirror images about M_bias, with the ja, jb and mid wells each on their own node.
- Cint is one 2 x 2 block of cap_cmim left of the active area. The filter resistors are laid in the order p, n, n, p so that both sides share a centroid, and their capacitors sit side by side on the right.
- Substrate ties ring every column and n-well ties run between the PMOS rows.

### Buffer

![buffer layout](doc/buf_layout.png)

- Each input pair is one active area with a shared source, its fingers A B B A. The PMOS pair sits in an n-well of its own, tied to its tail node, which is its bulk.
- Each class-AB replica sits beside its output device in one row, at the same finger width, length and orientation, because the 1:6 ratio sets the quiescent current. The output devices are drawn as six fingers so that each finger equals its replica.
- The Miller and supply capacitors are stacked right of the output stage.
- The five PMOS power-down switches stand in a line over the VDD rung right of the second PMOS row, and the four NMOS ones beside the NMOS rows. OFF and OFFB enter on Metal2 at the left edge.
- Substrate ties run as rungs above and below the NMOS rows with rails at the sides, and the VDD well has rungs of its own.

### Steering pair

![steering pair layout](doc/steer_layout.png)

- The 12 units of each half stand in one row of one-finger units, D A B A B ... | ... B A B A D, so both halves share a centroid and a gradient shifts them alike.
- Each R_S is two series halves, stacked A B B A. The replica's 12 R_S units sit directly above them at the same width and orientation, with the floor's four units above those. Each half is 5.515 um long, so that two halves with their four ends simulate as one 11.3 um replica unit with its two ends.
- The 24 tail units, both halves of the tail reference unit on opposite diagonals, the tail cascode and the replica's pair unit form one array of two rows with dummies, whose centroid is common in x and y. The tail mirror's ratio sets the correction range.
- The PMOS references (xmp_rep, xmp_in, xmp_tail) sit in one row between dummies, not in common centroid: xmp_tail is one 11.4 um pitch from xmp_in.
- The VREFS filter (eight rppd units, 500 kOhm, and 4 pF of cap_cmim) runs along the top edge. The reference gate's hold switch and its dummy sit at the capacitor, and HOLD, HOLDB, OFF and OFFB enter on Metal2 at the right edge above the VSS return.

Each block has a configuration of its own, which lists it alone with its schematic and GDS and judges DRC, LVS, extraction and one row on its extraction. signoff/core.toml runs the lin row and two of the planted faults, signoff/buf.toml runs buf_pm with the buffer as a follower (IBIAS from a 2 uA bench reference, the steering pair's gate as load, inputs at 0.6, 1.0 and 1.4 V), and signoff/steer.toml runs corr_pos with the control swept over the buffer's output swing through the buffer's output resistance into the bench TIA's inputs. In the CI run at commit 2bd9fb8 each ended in SIGNOFF PASS:

| Configuration | Row on the extraction | Worst | Where |
|---|---|---|---|
| signoff/core.toml | lin, at least 400 mV | 509.9 mV | ff_cold |
| signoff/buf.toml | buf_pm, at least 45 deg | 78.5 deg | ff_cold |
| signoff/steer.toml | corr_pos, at least 35 uA | 46.5 uA | ff_hot, 3.0 V |

From a fresh clone at commit f3b473e, the designer's targets printed:

| Target | What it printed |
|---|---|
| make drc | DRC of build/layout/buf.gds, core.gds and steer.gds: 0 violations of 0 rules each, that is no rule broken (the kit's deck on one thread, density off, antennas not run) |
| make lvs | for each of buf.gds, core.gds and steer.gds: Status PASS, "Comparison mode: PASS (netlists match)", Errors 0 (the kit's KLayout deck) |
| make pex CORNER=tt | wrote build/extracted/buf.spice, core.spice and steer.spice. Buffer: bufstab pm 80.2 deg at VINT of 0.83, 1.03 and 1.24 V, psrr 54.2 dB at 100 kHz. Core: ugf 59.8 kHz with csa_ff 199.4 and csb_ff 202.6, lin 549.0 mV and hd3 -61.5 dBc, psrr 54.2 and 55.7 dB at 100 kHz and 1 MHz. Steering pair: corr +46.9 and -50.1 uA at 3.0 V (42.2 and 45.4 uA at IREF 1.8 uA, 51.6 and 54.9 uA at 2.2 uA), noise 7.32 pA/rtHz at 1 MHz |

After the core was redrawn for RANGE, make drc BLOCK=core and make lvs BLOCK=core were run again on it (at the core layout of commit 724b5d0): 0 violations, and Status PASS with the netlists matching. make drc BLOCK=karlin and make lvs BLOCK=karlin on the macro of commit 2bd9fb8 gave 0 violations (the antenna deck too) and Status PASS with the netlists matching. make pex was not run again. make drc and make lvs need make layout first, and say so when a GDS is missing. make pex draws what it needs.

tools/kitrules.py measures two of the kit's rules on the GDS in a script of our own: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing on Metal1 to Metal5 and TopMetal2. In the CI run at commit 2bd9fb8 the largest distance to a tie is 10.78 um on the core, 11.60 um on the buffer and on the macro (the buffer's own worst point) and 10.60 um on the steering pair, and no wide line of a block has a neighbour within twice its rule. On the macro the closest is 9.36 um between TopMetal2 straps, against the 5.00 um that TM2.bR asks. The kit's deck checks LU.b only as "no tie within 20 um of the whole area", so a long N+ strip with a tie at one end passes there and fails here.

## Blocks

| Block | File | Subcircuit ports |
|---|---|---|
| Transconductor | cells/ota.spice | VDD VSS INP INN OUT SA SB PB FULL HALF OFF OFFB |
| Pseudo-resistor | cells/pres.spice | A B VDD VSS PB NB |
| Bias | cells/bias.spice | VDD VSS IREF PB NB IBUF ISTEER OFF OFFB |
| Power-down conditioner | cells/powerdown.spice | VDD VSS SLEEP HOLD HOLDB OFF OFFB |
| Buffer | cells/buf.spice | VDD VSS INP INM OUT IBIAS OFF OFFB |
| Steering pair | cells/steer.spice | VDD VSS CTL OUTP OUTN IBIAS HOLD HOLDB OFF OFFB |
| Core | cells/core.spice | VDD VSS IREF INP INN VINT IBUF ISTEER RANGE SLEEP VCTL HOLD HOLDB OFF OFFB |
| Top level | cells/karlin.spice | VDD VSS IREF INP INN CORP CORN RANGE SLEEP |

The core holds the input filter (R_F of rppd and C_F of cap_cmim, about 400 kHz), the transconductor, the pseudo-resistor, the bias block, the power-down conditioner with the hold and park switches, and Cint as four 5 pF cap_cmim units. The top level joins the core, the buffer (as a follower) and the steering pair. No schematic carries wire loads, because the extractions of the blocks and of the macro bring them and LVS compares the schematics.

- Each input PMOS sits in its own n-well with its bulk on the other device's source. The pseudo-resistor between the two sources is two composite blocks in opposite series, each a wide short device and a narrow long one with their bulk on their junction. Its gate comes from a diode-connected copy of the narrow device, fed by matched 6 uA source and sink currents. The transconductor's source currents I_B are 3 uA.
- The output branch of each NMOS mirror is two equal one-finger stacks, each with its own cascode and a foot switch. RANGE high turns off the second stack of each side (xmax, xmbx) through a chain of three inverters, which squares up a slow pin edge, so the output current and G_m halve while the pair, the pseudo-resistor and the linear range stay as they are. Every other stack, the diode stacks included, ends in an equal switch with its gate on VDD at the same current density, so that every switch drops the same (0.85 mV at 1.5 uA in a schematic run of one switch at tt) and the mirror ratios match. No switch touches a shared bias line. Six long NMOS in series with their gates on VDD hold an open RANGE pin at VSS.
- When RANGE switches, side A's output changes at once, while side B reaches VINT through the PMOS mirror, whose gate node pd needs about 300 ns to move. A 54 fF cap_cmim from the complement of full (a fourth inverter) to pd pushes that charge at the edge, which took the toggle's disturbance at the TIA output from 6.0-8.8 mV to 1.9-3.0 mV over the corners on the schematic, and 2.0-3.0 mV on the macro's extraction in the CI run at commit 2bd9fb8 (notes on the RANGE toggle).
- Every OTA mirror is cascoded, so the integrator's DC gain stays above 86 dB and the loop's residual stays under 0.31 mV at every corner and at either range (0.40 mV with IREF at 1.8 uA), in the CI run at commit 2bd9fb8 on the macro's extraction.
- The steering pair's reference VREFS comes from a scaled replica of one half, which holds the tail node at 0.23-0.28 V at balance (same run). It reaches the reference device's gate through 500 kOhm of rppd and 4 pF of cap_cmim (80 kHz), which keeps the replica's noise off the TIA inputs. VCTL is inside the loop and is not filtered.
- The buffer has complementary input pairs, a folded cascode summing stage, floating class-AB control and one Miller capacitor on the NMOS output gate. The PMOS output gate has its capacitor to VDD, which keeps the rail ripple out of the summing node.

The benches are plain ngspice decks in benches/, with a shared TIA model (benches/tia.spice: 5 kOhm differential, 100 Ohm and 0.4 pF inputs at vtin, 50 Ohm outputs at vtcm). Benches that need the buffer or the steering pair biased take IBUF and ISTEER from the core with VINT held by a source, because the extracted core has no bias subcircuit of its own. `make tables DEV=pmos L=20u` writes gm/ID, gm/gds and Cgg/gm tables of one device into build/tables/. Design failures met on the way are in notes/, and the review findings with their status are in doc/design_review.rst.

## Symbol

cells/karlin.sym is the xschem symbol of the top level, for a receiver schematic that places karlin beside the kit's symbols. The clone's root is appended to XSCHEM_LIBRARY_PATH in the receiver's xschemrc, and the symbol is placed as cells/karlin.sym. Its pins follow the ports of the karlin subcircuit through their sim_pinnumber, which xschem sorts the call by, so an instance netlists as `x1 VDD VSS IREF INP INN CORP CORN RANGE SLEEP karlin`. The symbol is marked spice_primitive and writes only that call. The receiver's deck includes the subcircuit files, which are listed under the karlin cell of signoff/top.toml.

VDD and VSS are inout pins, CORP and CORN are outputs, and every other pin is an input. A new port gets a pin with the next sim_pinnumber, and the test schematic tests/cases/karlin_symbol.sch gets a pin of its own wired to a net named net_ and the port in lower case. tests/test_symbol.py netlists that schematic with xschem and fails when the call's order differs from the .subckt line of cells/karlin.spice.

## Use

The main job runs every bench at one corner, moved to a supply and temperature if asked:

    make sim CORNER=ss VDD=3.0 TEMP=0

The tests draw every block and the macro, run the kit's antenna deck on them, run pytest on the measurement, model and record scripts, measure the kit rules on every drawn cell, print the open items, then run `signoff run` on every configuration in signoff/:

    make test

| Target | Does |
|---|---|
| make sim CORNER=... | runs every bench of signoff/karlin.toml at one corner into build/sim/ |
| make test | the CI job: layout, make antenna, pytest, kit rules, open items, `signoff run` on signoff/karlin.toml, top.toml, core.toml, buf.toml and steer.toml |
| make model CORNER=ss VDD=3.0 TEMP=0 | runs the model bench at that corner and leaves params.json, karlin.model and karlin.osdi in build/model/ |
| make long CORNER=tt | fits the model at every corner and at the one given, runs the long patterns and the linearity sweeps at both settings of RANGE on it, and records them in runs/long.md and runs/long/*.csv |
| make linerate CORNER=tt | runs 2 us of 1.25 Gb/s PRBS7 through the settled loop on transistors and records it in runs/long.md |
| make records RUNS=build/ci/signoff | copies a finished CI run's tables, small curves and run times into runs/ci/ |
| make runtimes | prints each deck's time per corner from runs/ci/runtimes.csv |
| make datasheet | writes doc/datasheet.md and its plots from runs/ci/ and runs/long* |
| make layout | draws build/layout/core.gds, buf.gds and steer.gds, then the macro karlin.gds with its abstract karlin.lef, and their pictures doc/*_layout.png |
| make drc BLOCK=buf | runs the kit's KLayout DRC deck on one block, one thread, and then make antenna; every block and the macro without BLOCK |
| make antenna BLOCK=karlin | runs the kit's antenna deck on one block and fails on any violation; every block and the macro without BLOCK. make test runs it |
| make lvs BLOCK=buf | runs the kit's KLayout LVS deck on one block against its schematic files; every block and the macro without BLOCK |
| make pex BLOCK=core CORNER=tt | extracts a block with Magic (`signoff extract`) and runs the benches of signoff/karlin.toml that lean on it at that corner (core: ugf, lin, psrr; buf: bufstab, psrr; steer: corr, noise), or for karlin the psrr bench of signoff/top.toml; every block without BLOCK |
| make tables DEV=pmos L=20u | writes gm/ID, gm/gds and Cgg/gm tables of one device into build/tables/ |

A bare process name in CORNER takes the configured corner of that process nearest in temperature (ss with TEMP=0 is ss_cold). The layout targets are the designer's tools, and CI's judgement of every drawn block is signoff's.

The project needs ngspice 45, OpenVAF, KLayout, Magic, Netgen and xschem 3.4, Python 3 with numpy, pytest, gdstk, matplotlib and the klayout module, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. .ci/run installs the Python packages, clones the project afresh and runs `make test` with an empty HOME. It leaves the run's folders in build/ci/signoff for make records.
