# Line-rate shift read against the mean current alone

The first line-rate deck compared the pattern with one other run, a step of the pattern's mean current (0.315 uA per input) at the same start. At tt the pattern moved the integrator's mean current by 5.09 nA and the step by 13.37 nA, which left -8.3 nA that looked like rectification of the edges. The current over each pattern period told otherwise. It fell to -18.7 nA in the first 0.3 us of data and came back with the input filter's time constant, while the step's current rose smoothly. A single pole at 420 kHz driven by the recorded TIA output, times the integrator's G_m, gave -7.5 nA for that part, so it is the filter's linear response to the first bits of the pattern.

The deck now also runs the inverted pattern from the same operating point. Half the difference of the two runs is the linear part and half their sum is the rectified part. At tt they are 5.09 nA and 0.0014 nA.
