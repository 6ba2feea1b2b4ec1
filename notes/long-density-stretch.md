# A 5-in-8 stretch read its own ripple, and five time constants were too short

The first 5-in-8 stretch at 12.5 Mb/s ran the word 11111000 for five loop time constants. Its runs of five ones last about one time constant of the 400 kHz input filter, so the transconductor saw little ripple, and the 150 mV model came out within 1 mV of the linear integrator. A 32-bit word with runs of 20 ones showed the compressed loop drifting away from the linear one, but the peak of the 8-bit mean read the word's ripple, and the 150 mV model was still moving at the end of the stretch (-113 mV, against -100 mV on the linear integrator). The slow runs now take the mean over 16 bits, which holds whole periods of both words, and each stretch lasts 20 time constants. The 16-bit word with runs of ten ones settles 10 mV further on the 150 mV model than on the linear one.
