# Source-node capacitance read low at 1 MHz

The first probe of the source nodes drove SA and SB with an AC current at 1 MHz and read the imaginary part of the admittance over omega. It gave 96.5 fF at tt on the schematic core, while the same deck moved to 3, 10, 30 and 100 MHz gave 165-170 fF. At 1 MHz the filter capacitor is still about 80 kOhm, so the pair's gate moves with its source and Cgs counts only in part. The ugf bench now takes the figure at 10 MHz, where C_F holds the gates still.
