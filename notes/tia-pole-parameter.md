# TIA model pole written with pi

The TIA model first gave its 500 MHz pole as a capacitor of {1/(2*pi*500e6*2.5e3)}. ngspice 45 has no pi in a netlist expression, so every deck that included the model stopped before its operating point. The capacitor is now its value, 127 fF, with the formula beside it.
