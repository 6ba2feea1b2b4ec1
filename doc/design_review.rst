Design review findings
======================

Failing cases were worked through the plan before any circuit existed, and a second reading of the plan and the specification added one more case. Each finding below is a failing case that was worked through the plan, with the fix that went into the first cut and the bench that covers it. Status is taken from the CI run named in the README: met, missed, or not yet built.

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
     - The tail reference unit sits under a pair unit driven from VREFS, so the tail holds its current at 0.15-0.35 V. The corr bench gives 46.7-46.9 uA on the reference side at VINT = 0 over the corners at 3.0 V.
     - startup at every corner. The corr bench reports the reference side's current at VINT = 0.
     - Met
   * - DR3
     - tt at +35 uA. Uncascoded mirrors give G_m r_out near 200, so the 1.4 V between VINT and the mirrors' balance point costs 7 mV at the input, and about 10.5 mV at 3.6 V.
     - Misses null at the fast corners
     - Every OTA mirror is cascoded, with cascode gates made inside the OTA from PB. The ugf bench gives 87.1-89.0 dB of integrator DC gain over the corners (G_m r_out above 20,000).
     - null and null_typ. The ugf bench reports a0_db at every corner.
     - Met
   * - DR4
     - The 12.5 Mb/s PRBS7 repeats every 10.16 us, next to f_c, so the loop tracks the pattern. A mean over a window that is not a whole number of periods is off by up to 9.6 mV from the data alone.
     - Misses null and startup through the bench
     - Every mean is taken over whole 127-bit periods aligned to the pattern. The step is at 213.36 us and the run ends at 335.28 us. wander_mv is reported and never judged.
     - The loop post script's test with a synthetic PRBS7 of known offset and start. null, null_typ and startup.
     - Met
   * - DR5
     - tt. A narrow long M_b at 1 uA is in strong inversion, so the element came out at 52-67 kOhm and f_u at 118-145 kHz. Resized for 250 kOhm at 1 uA, the element rose 11-13% at 400 mV at 0 C.
     - Blocks the design
     - M_b at an overdrive of 0.64 V. The first cut at I_PR = 2 uA gave only 3.3 uS, so I_PR is 3 uA with M_b at W/L = 0.33 (see notes on the pseudo-resistor).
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
     - R_F of about 190 kOhm rppd with 2 pF of cap_cmim on each input. The ugf bench gives 405 kHz at tt and 333-498 kHz over the corners.
     - The ugf bench reports filter_khz at every corner. The source-node capacitance needs the extracted core.
     - Met on the schematic, the extracted check not yet built
   * - DR8
     - ugf, lin, hd3 and psrr are bound on the extracted core, but the plan benches them on the schematic core. Layout that adds 0.4 pF between VDD and VINT (2% of Cint) would take a 36 dB schematic rejection to 29 dB while the row still passes.
     - Misses psrr after layout
     - The ugf, lin and psrr decks state that they must run on the extracted core, with psrr joining it to the schematic buffer and steering pair. Once the core is drawn it is listed as a cell with its layout, so every deck that includes it simulates the extraction.
     - ugf, lin, hd3 and psrr on the extracted core.
     - Not yet built (listed as open)
