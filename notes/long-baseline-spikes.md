# Baseline error on the model read the output capacitance

The first long run on the model took the baseline error from the steering pair's output current at every time point, and the 72-digit run gave 19.9 mV with no recovery in 30 us. The TIA inputs move by a few millivolts at each 80 ps data edge, and the outputs' 50 fF turn that into microamp spikes, five times 5 kOhm in millivolts. The error is now the mean of the correction current over one PRBS7 period (101.6 ns), so the edges cancel and the loop's own move stays. The same run then gave 2.3 mV.

The data source also started at its first bit's level, so the operating point nulled 35 uA plus 40 uA and the loop spent 20 us coming back. The data now starts from no current after the operating point.
