Design review findings
======================

Failing cases were worked through the plan before any circuit existed, and a second reading of the plan and the specification added one more case (DR1 to DR8). The first cut was then read as netlists and benches and its benches were run again at single corners, which gave R1 to R5. Each row names the fix and the bench that covers it. Figures in the failing cases come from schematic runs of the plan's first cut. Figures in the fixes and the status of DR1 to R5 come from the CI run at commit 8895e18, in which the core is extracted and the buffer and steering pair are schematics. A review of the landed IP and of the plan's work beyond the specification gave R6 to R8 and A1 to A5. The figures of R6, R7 and A1 come from the runs that their rows name, with all three blocks extracted. Their failing cases come from the review's own runs and estimates. R8, A3 and A5 are closed by the second corner range (RANGE), whose figures come from the CI run at commit 724b5d0 with every block extracted. A2 and A4 are closed by the drawn macro. A review of the drawn buffer and steering pair and of the plan for SLEEP gave R9 to R11 and B1 to B4. R10, B1 (its RANGE part) and B2 concern RANGE and are closed with it. R9, R11 and B4 are closed by the drawn macro, whose figures come from the CI run at commit 2bd9fb8 with the macro extracted. B3 and the SLEEP part of B1 are closed by SLEEP, whose figures come from the CI run at commit 2a251d6 on the macro's extraction. The RANGE design itself was then reviewed, which gave C1 to C5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - DR1
     - ss_hot at -35 uA with G_s = 100 uS. R_S near 8.6 kOhm lifts the driven side's source to about 0.85 V against its drain at vtin = 0.82 V, so the correction stops near 33 uA. ff_hot (0.76 V) fails the same way.
     - Blocks the design
     - R_S of 3.0 kOhm rppd under a 96 um NMOS pair in weak to moderate inversion, G_s 160-200 uS. A scaled replica half over a 129 kOhm rppd floor holds the tail node at 0.23-0.28 V at balance.
     - corr_pos and corr_neg at every corner at 3.0 V. The corr bench reports the V_DS of both steering devices and the tail at +-35 uA.
     - Met
   * - DR2
     - Power-up with +35 uA. With the cap empty the reference side takes the tail, and VINT rises only if that side still sinks more than 35 uA.
     - Blocks start-up
     - The tail reference unit sits under a pair unit driven from VREFS, so the tail holds its current at 0.15-0.35 V. The corr bench gives 46.7-46.9 uA on the reference side at VINT = 0 over the corners at 3.0 V, now held by its own row (R2).
     - startup at every corner. The corr bench reports the reference side's current at VINT = 0.
     - Met
   * - DR3
     - tt at +35 uA. Uncascoded mirrors give G_m r_out near 200, so the 1.4 V between VINT and the mirrors' balance point costs 7 mV at the input, and about 10.5 mV at 3.6 V.
     - Misses null at the fast corners
     - Every OTA mirror is cascoded, with cascode gates made inside the OTA from PB. The ugf bench gives 90.0-92.1 dB of integrator DC gain over the corners on the extracted core (G_m r_out above 30,000).
     - null and null_typ. The ugf bench reports a0_db at every corner.
     - Met
   * - DR4
     - The 12.5 Mb/s PRBS7 repeats every 10.16 us, next to f_c, so the loop tracks the pattern. A mean over a window that is not a whole number of periods is off by up to 9.6 mV from the data alone.
     - Misses null and startup through the bench
     - Every mean is taken over whole 127-bit periods aligned to the pattern. The step is at 213.36 us and the run ends at 335.28 us. wander_mv is reported and never judged.
     - The loop post script's test with a synthetic PRBS7 of known offset and start. null, null_typ and startup. The short run at the line rate is make linerate, recorded in runs/long.md.
     - Met
   * - DR5
     - tt. A narrow long M_b at 1 uA is in strong inversion, so the element came out at 52-67 kOhm and f_u at 118-145 kHz. Resized for 250 kOhm at 1 uA, the element rose 11-13% at 400 mV at 0 C.
     - Blocks the design
     - M_b at an overdrive of 0.64 V. The first cut at I_PR = 2 uA gave only 3.3 uS, so I_PR went to 3 uA with M_b at W/L = 0.33, and R1 later took it to 5 uA at W/L 0.51 (see notes on the pseudo-resistor and the loop corner).
     - lin, hd3 and ugf at every corner.
     - Met
   * - DR6
     - Typical mismatch. At 200 um^2 the NMOS mirrors alone give 3.5 mV of offset, and the total of 4.3-5.1 mV can't be told from 6 mV with 40 samples.
     - Degrades margin
     - NMOS mirror devices of 396 um^2 (four 9 um devices in series) at 0.3 V overdrive, PMOS source and mirror devices of 312 um^2 at 0.25 V, I_B of 2.5 uA.
     - offset, 40 samples at tt.
     - Met
   * - DR7
     - rhigh's spread and temperature coefficient with the MIM spread move a 500 kHz filter corner to 342-848 kHz, past the source-node bound at the fast corners.
     - Degrades margin
     - R_F of about 190 kOhm rppd with 2 pF of cap_cmim on each input. The ugf bench gives 400 kHz at tt and 329-491 kHz over the corners on the extracted core. The source nodes carry 188-237 fF there, from an AC probe at 10 MHz, without the n-wells' junction to the substrate, which Magic does not extract.
     - The ugf bench reports filter_khz at every corner, and the own rows sa_cap and sb_cap hold each source node to 0.5 pF on the extracted core. The line-rate run (make linerate, runs/long.md) reports how far the integrator's mean current moves under 1.25 Gb/s data, and the part of it that the edges rectify.
     - Met with the core extracted
   * - DR8
     - ugf, lin, hd3 and psrr are bound on the extracted core, but the plan benches them on the schematic core. Layout that adds 0.4 pF between VDD and VINT (2% of Cint) would take a 36 dB schematic rejection to 29 dB while the row still passes.
     - Misses psrr after layout
     - The core is drawn and listed in the configuration as one cell with its layout, so every bench that uses it, ugf, lin and psrr among them, simulates its extraction. psrr joins it to the schematic buffer and steering pair. Rail rejection at 100 kHz at tt is 54.9 dB extracted, against 57.2 dB from a schematic run of the same commit (`signoff sim ... psrr --corner tt --schematic`).
     - ugf, lin, hd3 and psrr on the extracted core.
     - Met with the core extracted
   * - R1
     - ss_hot with the 5 kOhm bench TIA. The first cut's loop crossed unity at 16.9 kHz at +35 uA and 18.1 kHz at -35 uA, because R_T G_s falls to about 0.6 where the pair runs at 73% of its tail, while f_u sat low in its band (28.6-44.7 kHz).
     - Misses the product's loop corner
     - G_m scaled by 1.44 to centre the corner. The pseudo-resistor runs at 5 uA with M_b, M_d and M_bias at W/L 0.51, which keeps their overdrive at 0.64 V. The loopstab bench reports the corner at balance and at +-35 uA, and the worst phase margin of the three. The corner is now 24.2-64.5 kHz over the corners and the three states, and f_u 41.0-64.0 kHz.
     - Own rows loop_fc, loop_fc_pos and loop_fc_neg at every corner, with ugf still at every corner.
     - Met with the core extracted
   * - R2
     - Power-up with +35 uA. The loop climbs on the reference side's current at VINT = 0 less 35 uA, and only the startup row held that current.
     - Gap in start-up
     - The reference side's current at VINT = 0 is held by its own row at 43 uA or more at 3.0 V.
     - Own row startup_drive (corr.iref0_ua) at every corner, and startup.
     - Met with the core extracted
   * - R3
     - Each correction output is a 96 um NMOS drain on a TIA input. Its noise current and capacitance were not reported. The noise bench gave 28.5-28.8 pA/rtHz at 1 MHz at balance, mostly VREFS's noise times G_s.
     - Gap in the datasheet
     - VREFS reaches the reference gate through 500 kOhm of rppd and 4 pF of cap_cmim (80 kHz). VREFS is outside the loop, so VCTL stays unfiltered. The density at 1 MHz at balance is 6.6-8.6 pA/rtHz, held to 10 pA/rtHz by its own row, and each output adds 43-54 fF to its TIA input.
     - The noise bench at every corner with its own row noise_1m. The corr bench reports ccorp_ff and ccorn_ff. Both are estimates from the schematic.
     - Met with the core extracted
   * - R4
     - The input devices' comment gave 80 um^2 and 0.7 mV, but the kit's w is the total width over all fingers, so each device is 40 um^2 and the pair's V_T mismatch is about 1.0 mV.
     - Documentation
     - Comment corrected. No budget used the old figure, and the measured offset is not affected.
     - Reading the netlist.
     - Met
   * - R5
     - Once the core is drawn, every run's netlist holds its flat extraction and no subcircuit named bias, so a bench that biases the buffer from the bias block alone stops on an unknown subcircuit and buf_pm fails.
     - Blocks the drawn-core run
     - bufstab and the noise bench instantiate the core with VINT held by a source and take IBUF and ISTEER from it. buf_pm is 79.7-82.4 deg with the core extracted.
     - buf_pm at every corner with the core drawn.
     - Met with the core extracted
   * - R6
     - The long records compared the fitted model with one whose linear range is cut to 150 mV, and scored the move of the correction current over one PRBS7 period, which is the loop's linear tracking of the pattern's mean. The worst PRBS31 stretch gave 61.1 mV on the fitted model and 49.8 mV on the narrow one, so the narrow model, which tracks less, scored better, and at 1.25 Gb/s the 400 kHz input filter keeps the data away from the transconductor, so compression hardly arose.
     - Wrong claim
     - model/long.py runs every pattern and its inverse and splits the move into its linear part (half the difference) and its even part (half the sum), and runs each model again as a linear integrator of the same G_m0, so that what compression adds stands apart. The unbalanced patterns also run at 12.5 Mb/s, where the filter passes the data, as long stretches at five ones in eight. make long at commit 4f03ec6 (tt, model fitted on transistors with every block extracted): at 12.5 Mb/s compression adds 10.2 mV to the 150 mV model on five ones in eight with runs of ten ones, and 1.22 mV with runs of five, and at most 0.69 mV to the fitted model on any pattern. At 1.25 Gb/s it adds nothing to either. The even parts, at most 12.2 mV, are the same on the linear integrator, so they come from the rest of the loop. After the step from +35 to -35 uA the 150 mV model is back within 10 mV in 15.1 us against 12.3 us.
     - make long records in runs/long.md, with pytest cases of known answer for the split (a linear response has no even part, a swapped inverse turns the linear part, unlike runs are refused).
     - Records rerun
   * - R7
     - IREF at 1.8 uA, ss_hot and 3.0 V. Every bench fed an ideal 2 uA, but the receiver's reference is 2 uA +-10%. At 1.8 uA the reference side gives 42.2 uA at VINT = 0, under the 43 uA of the start-up drive row, and the tail's V_DS at +35 uA falls to 0.14 V (ff_hot).
     - Gap at the ends of IREF
     - IREF is 2 uA +-10% in the port tables, and every deck takes it from the iref parameter. The correction range, start-up and loop corner are held at 1.8 uA and 2.2 uA. The start-up drive row stays at 2 uA, because a 43.2 uA tail can't leave 43 uA on one side. The correction range is at least 41.8 uA each way at 1.8 uA and 3.0 V, and start-up takes 61 us at ss_hot and 71 us at ss_cold with 1.8 uA (CI run at commit f3b473e, all blocks extracted).
     - Own rows corr_pos_iref, corr_neg_iref, startup_iref, loop_fc_iref, loop_fc_pos_iref and loop_fc_neg_iref at 1.8 uA and 2.2 uA at every corner.
     - Met with every block extracted
   * - R8
     - A 10 kOhm TIA. The loop corner is f_u R_T G_s, so loopstab with a 10 kOhm TIA gave 124.5 kHz at balance at ff_cold and 93.4 kHz at ff_hot, and the phase margin fell to 63.3 deg at ff_cold. The usable TIA gain is only about 4.1-6.2 kOhm.
     - Gap for other TIA gains
     - RANGE, a static input that halves G_m by switching off the second of two equal output stacks in each NMOS mirror. At RANGE high G_m0 is half its RANGE low value at every corner and f_u is 23.4-36.6 kHz. With a 10 kOhm TIA the loop corner is 37.4-72.8 kHz at balance and 27.5-54.7 kHz and 29.5-58.5 kHz at +-35 uA, within 0.1% of the 5 kOhm TIA at RANGE low, and the phase margin is at least 74.9 deg.
     - Own rows ugf_range, loop_fc_range, loop_fc_pos_range, loop_fc_neg_range and loop_pm_range at every corner, with null_range and startup_range (CI run at commit 724b5d0).
     - Met with every block extracted
   * - A1
     - ss_hot, IREF 1.8 uA, +35 uA. The tail is 42.2 uA, so the light half of the pair keeps 3.7 uA and G_s R_T falls from 0.776 at balance to 0.467. The loop corner came out at 18.0 kHz (loopstab, extracted core). The top of the range, ff_cold at 2.2 uA and balance, was 69.4 kHz, a spread of 3.85:1 against the 4:1 band.
     - Misses a limit
     - G_s could not be flattened within the stack's headroom: R_S up to 6 kOhm, a tail two and four times as wide and a narrower pair moved the spread by 5% at most, because the light half's U_T/I dominates (see the note on the loop corner at the ends of the reference range). G_m was recentred instead, by about 14%: the PB diode at 1.5 times the reference (I_B 3 uA, pseudo-resistor 6 uA) and M_b at W/L 0.56. The tail stays at 48 uA. lin rose to 509.9 mV at ff_cold, and the loop corner lies within 20.5-78.1 kHz over every corner, state and reference current with every block extracted (loopstab in the CI run at commit f3b473e), about 2.5% inside each end.
     - The own loop-corner rows at 1.8 uA and 2.2 uA, with lin, ugf and loop_pm at every corner.
     - Met with every block extracted
   * - A2
     - A configuration of the drawn macro (signoff/top.toml) with no locked limits file of its own would pass the lock check with limits of its own, so the macro's limits would be unlocked.
     - Blocks the top-level step
     - signoff/top.toml includes the locked top limits file, an equal copy of the lock's, and lists karlin alone with every block's schematic, the macro's GDS and its LEF abstract. It judges DRC, LVS of the whole IP (178 devices and 8 ports), the extraction, the abstract and psrr on the macro's extraction, 46.1-47.1 dB at 100 kHz over the corners.
     - The top configuration, SIGNOFF PASS in the CI run at commit 2bd9fb8.
     - Met with the macro extracted
   * - A3
     - A RANGE switch on the shared cascode bias vcn. While RANGE passes between about 0.7 V and the inverter's trip point, a transmission gate and a pull-down both conduct, and vcn (about 0.35 pF, recharged by the cascode branch) is held near VSS for about 0.25 us, so every NMOS cascode drops out.
     - Degrades margin at a mode change
     - No switch touches a shared bias node. Each output stack ends in a series switch at its foot, and every other stack of both mirrors, the diode stacks included, ends in an equal switch held on from VDD at the same current density, which drops 0.85 mV at 1.5 uA (schematic run of one switch at tt). The toggle bench moves RANGE with 10 ns edges, 1 us edges and 50 us ramps in the settled loop at +35 uA. The largest move of the TIA output is 3.06 mV with the 5 kOhm TIA and 6.08 mV with 10 kOhm (ff_hot), and 4.01 and 7.87 mV at the ff_hot_low crossing.
     - Own rows range_step and range_step_10k at every corner, and the crossings in runs/crossings.md.
     - Met with every block extracted
   * - A4
     - Once the macro is drawn, cells/karlin.spice drops its wire loads for the macro's LVS, but signoff/karlin.toml would still simulate the top as a schematic over the block extractions, so loop, idd and psrr would run with no load between the blocks.
     - Gap
     - karlin is listed in signoff/karlin.toml with the macro's layout beside core, buf and steer, cells/karlin.spice has lost its wire loads, and no deck includes it. Every bench that instantiates karlin (psrr, idd, loop, loopstab, rangestep) ran on the macro's flat extraction, and every bench of one block on that block's own.
     - The netlists column of the results in the CI run at commit 2bd9fb8, which names the extracted macro for each of those rows.
     - Met with the macro extracted
   * - A5
     - A 10 kOhm TIA with the bench's +-80 uA of data swings +-800 mV, and after the input filter a 7-bit run at 12.5 Mb/s reaches about +-620 mV at the integrator, past the 475 mV where G_m is 10% down at ff_cold. At the -35 uA step at ss_cold one input nears 1.96 V and its source node the supply.
     - Degrades margin
     - benches/tia.spice takes its transimpedance from rt, and the loop deck scales its data by 5 kOhm over rt, so the 10 kOhm runs take +-40 uA and the TIA outputs swing the same +-400 mV. The datasheet gives the photocurrent swing for every TIA gain in its table of loop corners. With the 10 kOhm TIA at RANGE high the residual is at most 0.31 mV and start-up takes 30.5-61.0 us. A schematic run of the -35 uA step with 10 kOhm at ss_cold and ff_hot kept SA - SB under 0.36 V and both source nodes at least 0.75 V under VDD (review of the RANGE design).
     - Own rows null_range and startup_range with the 10 kOhm TIA at every corner (CI run at commit 724b5d0).
     - Met with every block extracted
   * - R10
     - With the 5 kOhm TIA the loop corner lies within 20.5-78.1 kHz over every corner, state and reference current, about 2.5% inside each end. RANGE halves f_u and a 10 kOhm TIA doubles R_T, so the 10 kOhm rows at RANGE high sit at the same two ends, but only IREF = 2 uA would have been held there.
     - Gap at the ends of IREF
     - The three loop-corner rows at RANGE high with 10 kOhm also run at IREF 1.8 uA and 2.2 uA. They give 20.51 kHz at ss_hot, +35 uA and 1.8 uA, and 78.11 kHz at ff_cold, balance and 2.2 uA, within 0.1% of the RANGE low rows, because the two output stacks share OUT and their gate, so the halving is exact.
     - Own rows loop_fc_iref_range, loop_fc_pos_iref_range and loop_fc_neg_iref_range at every corner.
     - Met with every block extracted
   * - B1
     - Each block taking the raw SLEEP or RANGE pin would switch at its own threshold, and a floating pin would leave the mode undefined.
     - Breaks the hold (SLEEP)
     - For RANGE: six long NMOS in series with their gates on VDD hold an open pin at VSS (1.1-2.6 uA from a pin at VDD over the corners, schematic run of the RANGE review), so an open pin keeps the specified range, and the mode's switches take their gates from the inverter chain, never from the pin. For SLEEP: one conditioner in the core (cells/powerdown.spice) reads the pin through a Schmitt trigger (about 0.64 VDD rising and 0.55 VDD falling) with the same pull-down, and drives every switch of the mode from its outputs. On entry the hold opens first and the biases go off from a delayed copy about 250 ns later; on exit the biases come back at once and the hold closes after a one-sided delay of 4-5 us, with the OTA's output parked on VCTL until then.
     - Own row ugf_open (the ugf deck with the pin unconnected) at every corner: 46.4-72.4 kHz, the values at RANGE low. For SLEEP, own rows sleep_wake with 50 us ramps each way (at most 0.05 us from the VDD/2 crossing, 21.9-24.6 us from the start of the ramp) and sleep_open (0.02-0.29 mV with the pin open), CI run at commit 2a251d6, and the planted fault off_offb_swap, which sleep_open catches at 175 mV.
     - Met with the macro extracted
   * - B2
     - The plan forecast CI at 13-15 minutes after the buffer, the steering pair and the macro were drawn, and CI took 17 minutes with the first two alone. RANGE adds about 15 loop-length runs, each at least 33,500 points because the loop deck's 10 ns print step also caps its time step.
     - Breaks the 30-minute aim
     - The per-deck times are counted from the CI run (runs/ci/runtimes.csv, `make runtimes`, in the README). The loop deck's largest step is now 40 ns, half a bit, which cut its points by 26% and moved its figures by microvolts at tt (notes on the loop bench's maximum step). RANGE adds one loop run per corner (the 10 kOhm TIA), and its other rows and its fault run on short decks. CI took 23 min 41 s from a fresh clone on 8 cores at commit 724b5d0, of which the loop deck's 20 runs are three quarters of the 2 h 21 min of bench CPU time. The loop deck was timed on the macro's flat extraction at tt before it moved there (4 min 9 s for its four runs, 234 s a run against 290 s on the three block extractions). With the macro, CI took 21 min 37 s at commit 2bd9fb8 and the bench CPU time fell to 2 h 2 min. With SLEEP the SLEEP decks start from the closed loop's operating point with a 100 ns maximum step as planned (1,366 s of CPU over 20 runs), but the larger flat macro doubled the rest, and CI took 37 min 12 s at commit 2a251d6 (notes on the CI time with SLEEP).
     - The CI wall time in the README, under 30 minutes.
     - Met for RANGE and the macro. Open with SLEEP (signoff/pending, ci-time)
   * - R9
     - Nothing checks antenna rules. signoff's DRC runs none, and make drc calls the kit's deck without them, while RANGE and later SLEEP are pins at the macro's edge that drive gates.
     - Gap at integration
     - make antenna runs the kit's antenna deck (its --antenna_only option) on core, buf, steer and the macro, and fails on any violation. make drc and make test run it. tests/test_antenna.py draws a gate under a 150 um Metal1 plate, which it must fail, and under a 1 um plate, which it must pass. signoff/pending keeps the item antenna with a reason that starts with 'tool:', because signoff's drawn checks run no antenna rules.
     - make antenna in make test: 0 violations on all four in the CI run at commit 2bd9fb8.
     - Met by our own check. Open for signoff (tool)
   * - R11
     - loopstab opens the loop between the buffer output and the steering gate. Above the buffer's unity-gain frequency its output impedance rises while the gate's falls, so the loop-gain plot shows the injection, not the loop, above a few MHz. The phase margin at the crossing is unaffected.
     - Misleading figure
     - loopstab instantiates karlin and opens the loop at its inputs, half the test signal in each leg between the TIA outputs and INP and INN. The TIA's 50 Ohm outputs drive the input filter's 189 kOhm, so the ratio is the loop gain at every frequency. On the macro's extraction it stays under -34 dB from 1 MHz up and ends at -65 dB at 100 MHz at every corner, instead of climbing. VINT is set through 1 TH at the loop's own balance, which leaves the figures unchanged (54.695 kHz and 77.12 deg at tt on the schematic, both ways) and lets a loop made positive be measured (notes on the loop bench with the outputs swapped). The loop corners moved by at most 0.04 kHz against the run with estimated wire loads.
     - loop_pm and the loop-corner rows on the macro's extraction, the datasheet's loop-gain plot, and the planted fault corp_corn_swap, which loop_pm catches at -100.7 deg.
     - Met with the macro extracted
   * - B3
     - In power-down the supply current would count IREF, which the receiver keeps feeding, against a 1 uA row.
     - Misses its own row (SLEEP)
     - The SLEEP decks feed IREF from a supply of their own that stays on through power-down and judge the current out of VDD. The IREF pin's current (2 uA, at 1.3-2.2 mV) is reported apart.
     - Own row sleep_idd at every corner and both edges: at most 1.04 nA (ff_hot), CI run at commit 2a251d6.
     - Met with the macro extracted
   * - B4
     - ccorp_ff and ccorn_ff (64-76 fF) come from the corr bench, which instantiates the steering pair alone, so neither the estimated wire loads nor the routing to the macro's pins is in them.
     - Misleading figure
     - psrr, which instantiates karlin with the loop closed, reads each output's capacitance at 10 MHz through its zero-volt source. On the macro's extraction CORP adds 65.2-68.9 fF and CORN 70.7-77.4 fF over the corners, 1-2 fF more than the steering pair alone, because each output runs 12.8 um to its pin. The estimated 40 fF a net had put them at 104-108 and 110-116 fF (make wireload).
     - The datasheet's figure, from psrr in the CI run at commit 2bd9fb8 on the extracted macro.
     - Met with the macro extracted

Lesser remarks on the landed IP
-------------------------------

- bufstab held the buffer's input at 1.0 V, while VINT spans about 0.6-1.4 V over the corners and the correction range, and the buffer's NMOS input pair nears cut-off at the low end. bufstab now finds the input levels of balance and +-35 uA from the steering pair's currents and keeps the worst phase margin of the three (buf_pm, 78.8 deg at ff_cold in the CI run at commit f3b473e). The buffer's own configuration runs it at 0.6, 1.0 and 1.4 V on its extraction.
- The psrr bench judged the buffer output at +-35 uA only. It now takes the worst of balance and both ends for psrr and psrr_1m, reports the rejection at balance, and reports the rail's coupling into the differential correction current at 100 kHz and 1 MHz in nA per volt of ripple (datasheet, rail rejection).
- The PMOS source stacks of SA and SB sat side by side in one orientation. With the core redrawn for RANGE they stand in common centroid, xmsa1 xmsb1 xmsb2 xmsa2 in one row, and the offset is 1.77 mV sigma at RANGE low and 2.28 mV at RANGE high (40 samples at tt, CI run at commit 724b5d0).
- The buffer makes most of the correction noise at 1 MHz. No change was made. noise_1m holds the density under 10 pA/rtHz, and with every block extracted it is 8.53 pA/rtHz at worst (ff_hot, CI run at commit f3b473e).

Review of the RANGE design
--------------------------

The RANGE change (the split output stacks with their foot switches, the pull-down, the inverters, a 54 fF kick capacitor from the complement of FULL to the PMOS mirror's gate pd, the benches and rows at RANGE high) was read and run by one reviewer who had no part in it, on the schematic at single corners, with decks of its own for cases the benches did not reach. The kick capacitor was added before the review because the first toggle bench gave 6.0-8.8 mV: side A's output halves at once, while side B reaches VINT through the PMOS mirror, whose gate pd needs about 300 ns to move (notes on the RANGE toggle). Figures of the failing cases are the review's own. Figures of the fixes come from the CI run at commit 724b5d0 and the crossings at that commit, with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
     - Status
   * - C1
     - A 50 us RANGE ramp with the 10 kOhm TIA moved the TIA output by 15.2 mV at ff_hot and 15.3 mV at ff_cold. With one inverter on the pin, full crossed the foot switches' threshold about 1.7 us away from the moment half switched, so the kick landed as an error of its own. The toggle bench had only 10 ns and 1 us edges and the 5 kOhm TIA.
     - Misses a limit
     - Three inverters regenerate the pin's edge before full, the first one 2 um long to limit its current while the pin is mid-rail. The toggle bench adds 50 us ramps and runs again with the 10 kOhm TIA. The ramps now give the same as the fast edges: at most 3.06 mV with 5 kOhm and 6.08 mV with 10 kOhm (ff_hot).
     - Own rows range_step and range_step_10k at every corner.
     - Met with every block extracted
   * - C2
     - The kick's charge is 54 fF times VDD, while pd's move follows the process (100.5 mV at ff_cold to 125.9 mV at ss_hot, the same within 0.2 mV from 3.0 V to 3.6 V), so the kick cancels between 56% and 148% of the lag. ff_hot at 3.0 V gave 3.95 mV with 5 kOhm and 7.8 mV with 10 kOhm.
     - Degrades margin
     - None. Switching half of the PMOS mirror's output instead of side B's NMOS output would keep pd still, but needs the PMOS mirror redrawn with an even finger count and PMOS foot switches, which the plan did not review. The toggle rows hold with 2.5 times margin at 5 kOhm, and the ff_hot_low crossing (3.0 V) gives 4.01 and 7.87 mV.
     - range_step and range_step_10k at every corner, and the crossings in runs/crossings.md.
     - Met with every block extracted
   * - C3
     - While RANGE is low, half sits at VSS and the kick capacitor ties pd to ground. Rail rejection at 100 kHz fell to 47.6-48.6 dB from 53.1-59.4 dB without it (schematic, every corner).
     - Degrades margin
     - None. The psrr row is at least 46.2 dB at every corner, against the specification's 30 dB. The budget's statement that the buffer's own rejection dominates at 100 kHz no longer holds, and the README says where the drop comes from.
     - psrr at every corner.
     - Met with every block extracted
   * - C4
     - The toggle deck stopped with "Timestep too small" at ff_hot with the 10 kOhm TIA during a 1 us falling edge. With the inverter chain it stopped at 4 of 10 runs, each while the first inverter passed mid-rail.
     - Gap
     - The deck runs with `.options trtol=1` and a 50 ns largest step, which ran all ten on the schematic and all ten of CI on the extractions, for about 30% more points (notes on the toggle bench's time step).
     - range_step and range_step_10k at every corner.
     - Met
   * - C5
     - The comment beside the kick capacitor and the note on the RANGE toggle said that pd moves by about 80 mV. It moves by 100-126 mV over the corners.
     - Documentation
     - Both corrected.
     - Reading the netlist and the note.
     - Met

The review also ran cases that held, on the schematic. The offset is 2.21 mV sigma at RANGE high and 1.82 mV at RANGE low. A pin at 0.8 V or 2.0 V switches cleanly, while a pin held at such a level draws static inverter current (up to 15 uA at 0.8 V and 82 uA at 2.0 V with one inverter of 0.5 um; the first inverter is now 2 um long to lower it, which was not simulated at those levels). RANGE high with the 5 kOhm TIA at IREF 1.8 uA starts up in 132 us at ss_cold and 122 us at ss_hot, against the 200 us of the startup row. No row holds that case, because five more loop runs cost about 25 CPU-minutes of CI.

