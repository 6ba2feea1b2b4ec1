# Buffer rail rejection lost through the PMOS Miller capacitor

The first buffer had a 0.7 pF Miller capacitor from OUT to each output gate, and later to each cascode source, as in the usual symmetrical class-AB buffer. As a follower with INP held by 20 pF, the rail reached OUT at -42 dB at 100 kHz and -22 dB at 1 MHz at tt (bufpsrr scratch bench), so the 1 MHz stretch row was out of reach. The class-AB bias makes gate_p and its cascode source follow VDD, so any capacitor from them to OUT carries a current of jwC times the ripple into the summing node, and the loop can only cancel it with an input error of jwC/g_m. We removed the PMOS-side Miller capacitor and kept one 1.4 pF capacitor from OUT to gate_n, which sits on VSS. The rejection is now -73 to -74 dB at 100 kHz and -55 to -59 dB at 1 MHz over the five corners.
