# Loop corner under 20 kHz at the ends of the correction range

The first cut put the integrator's f_u at 28.6-44.7 kHz over the corners, low in its band. The loop corner is f_u R_T G_s, and with the 5 kOhm bench TIA R_T G_s is 0.80 at balance at ss_hot and about 0.6 at +-35 uA, where the pair runs at 73% of its tail. The loopstab bench, opened at the steering gate, gave 16.9 kHz at +35 uA and 18.1 kHz at -35 uA at ss_hot, and 45.3 kHz at balance at ff_cold (schematic runs, `signoff sim signoff/karlin.toml loopstab`).

The spread over corners and states is 2.7:1 inside a 4:1 band, so we scaled G_m by 1.44 to centre it. The pseudo-resistor now runs at 5 uA with M_b, M_d and M_bias at W/L 0.51, which keeps their overdrive at 0.64 V and the element's linearity where it was. A first step to 4.5 uA and W/L 0.47 gave a scale of 1.34, with 22.5 kHz at +35 uA at ss_hot, only 13% above the floor.

With the second step the same bench gives 24.3 kHz at +35 uA at ss_hot and 64.9 kHz at balance at ff_cold, about 20% inside each end. lin falls to 475 mV at ff_cold, since the source currents stay at 2.5 uA.
