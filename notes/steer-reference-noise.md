# Steering reference noise at the TIA inputs

With VREFS on the reference device's gate, the noise bench gave 28.5-28.8 pA/rtHz of differential current at 1 MHz at balance over the corners, against 10 pA/rtHz. The noise contributions at tt showed VREFS at 150 nV/rtHz, made by the replica's 2 uA mirror, the bias block's steering current and the 129 kOhm floor, which G_s of 180 uS turns into 28 pA/rtHz. VREFS is outside the loop, so we put 500 kOhm of rppd and 4 pF of cap_cmim between it and the reference gate, a corner of 80 kHz. The bench now gives 6.6-8.6 pA/rtHz, highest at ff_hot, and the buffer's output noise on VCTL is most of what is left (7.8 pA/rtHz at ff_hot). Moving the tail cascode's gate to the filtered node as well changed the +35 uA figure by 0.05 pA/rtHz, so it stays on VREFS. The filter also holds the reference gate still at high frequency, which took the capacitance at CORP from 194-251 fF to 43-44 fF.
