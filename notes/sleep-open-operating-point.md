# Open SLEEP pin: the operating point failed at ff_cold

With SLEEP left unconnected, ngspice's operating point stopped with "Timestep too small" at ff_cold ("trouble with node iref"), and the transient began from a pseudo-operating point with VINT at 0.28 V instead of 0.76 V, so the run read 38 mV of residual that was a start-up and not the open pin. The other four corners, and every corner with SLEEP driven to VSS, were fine.

Fix: `.nodeset v(SLEEP)=0` in the deck. It only starts the pin at VSS in the first iterations, so the final solution is held by karlin's own pull-down alone. All five corners then start at their balance and read 0.02-0.29 mV (schematic). Source stepping (`srcsteps=50 noopiter`) found the same solution.
