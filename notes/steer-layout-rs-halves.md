# R_S halves add the rppd end resistance

To interleave the two R_S resistors A B B A, each became two series halves of 5.65 um in place of one 11.3 um unit. Width, end nets and total length were unchanged, and both LVS decks merge the halves back into one resistor. The kit's rppd model adds an end resistance of 35 Ohm um over w at each end, so each R_S simulated 70 Ohm (2.3%) higher than the single unit. In the corr bench of the whole IP at ss_hot and 3.0 V (schematics), G_s at balance fell from 160.4 to 158.3 uS and the reference side's current at VINT = 0 from 46.95 to 46.91 uA. The loop corner at +35 uA at ss_hot (loopstab, schematics of the buffer and the pair) came out at 24.0 kHz against 24.2 kHz in the recorded CI run, still above 20 kHz. The replica's twelve units were left as single units, so the tail node moved by 1.6 mV.

Once the loop corner was recentred for the reference range (see the note on the loop corner at the ends of the reference range), its margin at ss_hot, 1.8 uA and +35 uA was 2%, and the extra 70 Ohm took 1.2% of it (20.1 kHz). The halves are now 5.515 um, so that two halves with their four ends simulate as one 11.3 um replica unit with its two ends, and R_S and the tail node are back where they were.

The VREFS filter was split in the same way, from four 243 um units into eight of 121.5 um, so that it fits beside the other resistors at the top edge. Its four new junctions add 560 Ohm to 500 kOhm (0.1%).
