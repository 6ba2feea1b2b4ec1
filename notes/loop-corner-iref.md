# Loop corner at the ends of the reference range

With IREF at 1.8 uA the loop corner at +35 uA and ss_hot came out at 18.0 kHz (loopstab, extracted core, schematic buffer and steering pair), against the 20 kHz floor. The top of the range is ff_cold at 2.2 uA and balance, at 69.4 kHz. The spread over the five corners, the three states and the three reference currents was 3.85:1, inside the 4:1 band but set too low.

Splitting the loop gain at 10 kHz showed where it goes. The integrator and the buffer do not move with the imbalance. G_s R_T falls from 0.776 at balance to 0.467 at +35 uA, because the tail is 42.2 uA and the light half of the pair keeps 3.7 uA. That half's 1/(g_m + g_mb) is then U_T/I, about 8.6 kOhm at 85 C, against 3.3 kOhm of R_S. A hand model of the pair, G_s = (2/n) / (2 R_S + U_T/I_light + U_T/I_heavy) with the tail's output conductance added, gives the simulated G_s within 1%.

We tried to flatten G_s first:

- R_S from 3.0 to 3.9, 4.4, 5.0 and 6.0 kOhm. The spread fell only to 3.77, 3.69, 3.64 and 3.70, because a larger R_S also drops the tail node at +35 uA to 0.12 V, where the tail loses current and output resistance. At 6.0 kOhm the driven device kept 58 mV of V_DS at -35 uA at ss_hot with 2.2 uA, and its corner fell to 13.5 kHz.
- A tail twice and four times as wide, and a floor resistor 12% longer. The corner at +35 uA rose by 1-2%.
- The pair at half and a quarter of its width, so that it runs nearer moderate inversion at balance. The hv NMOS stays in weak inversion there, and the spread did not change (3.83 and 3.86).

So the compression at the end of the range comes from the light half's U_T/I and can't be flattened within the stack's headroom. The fix recentres G_m instead. The PB diode goes from 1.25 to 1.5 times the reference, so I_B is 3 uA and the pseudo-resistor's source and sink are 6 uA, and M_b, M_d and M_bias go from W/L 0.51 to 0.56. G_m rises by about 14%. Because I_B rises faster than G_m, lin rises too, from 475 to 515 mV at ff_cold. With the buffer and the steering pair drawn and extracted too, the loop corner then lies within 20.5-78.1 kHz over every corner, state and reference current, and its phase margin stays above 74 deg. The margin is about 2.5% at each end, and the own rows hold both worst cases.
