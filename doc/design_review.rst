Design review findings
======================

Failing cases were worked through the plan before any circuit existed, and a second reading of the plan and the specification added one more case (DR1 to DR8). The first cut was then read as netlists and benches and its benches were run again at single corners, which gave R1 to R5. Each row names the fix and the bench that covers it. Figures in the failing cases come from schematic runs of the plan's first cut. Figures in the fixes and the status of DR1 to R5 come from the CI run at commit 8895e18, in which the core is extracted and the buffer and steering pair are schematics. A review of the landed IP and of the plan's work beyond the specification gave R6 to R8 and A1 to A5. The figures of R6, R7 and A1 come from the runs that their rows name, with all three blocks extracted. R8 and A2 to A5 are open, and their figures come from the review's own runs and estimates. They wait for the second corner range and the drawn macro, which signoff/pending lists.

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
     - A second corner range (RANGE) that halves G_m, so that a 10 kOhm TIA keeps the loop corner within 20-80 kHz. Not built yet.
     - Own rows of the RANGE mode with a 10 kOhm TIA, once RANGE is built. Until then the item range of signoff/pending.
     - Open
   * - A1
     - ss_hot, IREF 1.8 uA, +35 uA. The tail is 42.2 uA, so the light half of the pair keeps 3.7 uA and G_s R_T falls from 0.776 at balance to 0.467. The loop corner came out at 18.0 kHz (loopstab, extracted core). The top of the range, ff_cold at 2.2 uA and balance, was 69.4 kHz, a spread of 3.85:1 against the 4:1 band.
     - Misses a limit
     - G_s could not be flattened within the stack's headroom: R_S up to 6 kOhm, a tail two and four times as wide and a narrower pair moved the spread by 5% at most, because the light half's U_T/I dominates (see the note on the loop corner at the ends of the reference range). G_m was recentred instead, by about 14%: the PB diode at 1.5 times the reference (I_B 3 uA, pseudo-resistor 6 uA) and M_b at W/L 0.56. The tail stays at 48 uA. lin rose to 509.9 mV at ff_cold, and the loop corner lies within 20.5-78.1 kHz over every corner, state and reference current with every block extracted (loopstab in the CI run at commit f3b473e), about 2.5% inside each end.
     - The own loop-corner rows at 1.8 uA and 2.2 uA, with lin, ugf and loop_pm at every corner.
     - Met with every block extracted
   * - A2
     - A configuration of the drawn macro (signoff/top.toml) with no locked limits file of its own would pass the lock check with limits of its own, so the macro's limits would be unlocked.
     - Blocks the top-level step
     - The locked top limits file is in signoff/ beside the others. signoff/top.toml is written with the drawn macro, which is not drawn yet.
     - The top configuration, once the macro is drawn. Until then the item top of signoff/pending.
     - Open
   * - A3
     - A RANGE switch on the shared cascode bias vcn. While RANGE passes between about 0.7 V and the inverter's trip point, a transmission gate and a pull-down both conduct, and vcn (about 0.35 pF, recharged by the cascode branch) is held near VSS for about 0.25 us, so every NMOS cascode drops out.
     - Degrades margin at a mode change
     - No switch is to touch a shared bias node. Each output stack ends in a series switch at its foot, with equal switches held on in every other stack of both mirrors. Not built yet.
     - A RANGE toggle row with a slow and a fast edge, once RANGE is built. Until then the item range of signoff/pending.
     - Open
   * - A4
     - Once the macro is drawn, cells/karlin.spice drops its wire loads for the macro's LVS, but signoff/karlin.toml would still simulate the top as a schematic over the block extractions, so loop, idd and psrr would run with no load between the blocks.
     - Gap
     - The macro is to be listed in signoff/karlin.toml with its own layout beside core, buf and steer, and the decks stop including cells/karlin.spice. Until then the wire loads stay in cells/karlin.spice.
     - The top-level run, once the macro is drawn. Until then the item top of signoff/pending.
     - Open
   * - A5
     - A 10 kOhm TIA with the bench's +-80 uA of data swings +-800 mV, and after the input filter a 7-bit run at 12.5 Mb/s reaches about +-620 mV at the integrator, past the 475 mV where G_m is 10% down at ff_cold. At the -35 uA step at ss_cold one input nears 1.96 V and its source node the supply.
     - Degrades margin
     - The 10 kOhm benches are to run the data at +-40 uA, and the datasheet is to give the photocurrent swing that each TIA gain allows. Not built yet.
     - The RANGE rows with a 10 kOhm TIA, once RANGE is built. Until then the item range of signoff/pending.
     - Open

Lesser remarks on the landed IP
-------------------------------

- bufstab held the buffer's input at 1.0 V, while VINT spans about 0.6-1.4 V over the corners and the correction range, and the buffer's NMOS input pair nears cut-off at the low end. bufstab now finds the input levels of balance and +-35 uA from the steering pair's currents and keeps the worst phase margin of the three (buf_pm, 78.8 deg at ff_cold in the CI run at commit f3b473e). The buffer's own configuration runs it at 0.6, 1.0 and 1.4 V on its extraction.
- The psrr bench judged the buffer output at +-35 uA only. It now takes the worst of balance and both ends for psrr and psrr_1m, reports the rejection at balance, and reports the rail's coupling into the differential correction current at 100 kHz and 1 MHz in nA per volt of ripple (datasheet, rail rejection).
- The PMOS source stacks of SA and SB sit side by side in one orientation. They are not yet in common centroid; the core is redrawn for the second corner range, and the stacks go into A B B A then. Listed in signoff/pending.
- The buffer makes most of the correction noise at 1 MHz. No change was made. noise_1m holds the density under 10 pA/rtHz, and with every block extracted it is 8.53 pA/rtHz at worst (ff_hot, CI run at commit f3b473e).
