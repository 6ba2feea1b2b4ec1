# Buffer loop gain shelf with one Miller capacitor

With only the NMOS-side Miller capacitor, the follower's return ratio stopped falling from about 2 MHz to 20 MHz and crossed unity at 22 MHz with about 7 dB of gain margin at tt. Taking the capacitor to the cascode source (fold_nr) instead made the loop unstable outright. The NMOS input pair's current enters at gate_p and reaches the compensated gate_n only through the class-AB pair, about 30 kOhm, so above 1/(2 pi 30 kOhm 1.4 pF) it drives the output PMOS without being integrated. We added 1.0 pF from gate_p to VDD. It integrates that current like the Miller capacitor does on the other side, and it carries no ripple current because gate_p follows VDD. The follower now has 70-73 degrees of phase margin at 5-8 MHz and 15-16 dB of gain margin at every corner.
