# Rail coupling rises with frequency

The buffer's rail coupling was first fitted as a gain with a low-pass pole. With VINT held, the output moves by 0.7 uV/V at 1 Hz and the coupling then rises at 20 dB a decade from 1 kHz to about 30 MHz, through capacitance. The low-pass fit put the pole at the top of the sweep and the gain at its 1 Hz value, which is 80 dB low at 1 MHz. The model now takes a one-pole high-pass, k_dd f/f_dd over sqrt(1 + (f/f_dd)^2), fitted in dB from 1 kHz to 100 MHz. At tt that is -26.5 dB above 37 MHz and within 1 dB of the transistors from 10 kHz to 10 MHz.
