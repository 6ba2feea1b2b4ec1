# Toggle bench: the time step collapsed at the RANGE edges

With the three-inverter chain on the RANGE pin, the toggle bench stopped with "Timestep too small" at 4 of 10 runs on the schematic (corners and both TIA gains), each time while the first inverter passed mid-rail on a 1 us edge or a 50 us ramp. ngspice blamed the node IREF, which did not move. The inverters regenerate within nanoseconds after a 50 ns step, and the predictor's error at the first step into the edge was too large to recover from.

A 20 ns maximum step, 50 fF on IREF, gmin of 1e-13 and 100 TOhm shunts each cured some runs and not others, as did other inverter lengths. A tighter truncation tolerance (`.options trtol=1` in the deck) ran all ten, for about 30% more points, and moved range_step_mv by at most 0.06 mV against the runs that the shunts completed.
