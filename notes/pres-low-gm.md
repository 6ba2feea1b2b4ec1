# Integrator Gm low with I_PR at 2 uA

The first pseudo-resistor ran at I_PR = 2 uA with M_b at W/L = 0.22, as sized from the strong-inversion estimate. The element came out at 272 kOhm and the integrator's Gm at 3.3 uS at tt (lin bench in a scratch run), so f_u was 26 kHz, too close to the 20 kHz floor once ss_hot and the MIM spread take their share.

The pair's bulk transconductance degenerates more than the n = 1.3 estimate allows, so the element had to be lower than planned. We raised I_PR to 3 uA and M_b, M_d and M_bias to W/L = 0.33, which keeps their overdrive at 0.64 V and puts the element near 180 kOhm. Gm is now 4.0 to 5.1 uS over the five corners and the 400 mV point is still within 3% of the zero-input Gm.
