# Noise analysis with nothing to save

The first noise deck found the two operating points with a DC sweep under a save list, then ran .noise, which stopped with "no data saved for Noise analysis" followed by "Too many iterations without convergence". The second message is not a convergence failure. The save list of the sweep stays in force and names no noise vector, so the analysis refuses to start. The deck now clears it with delete all before the first noise run. The input source of .noise also needs an AC value, and the deck selects the Sparse solver, because this ngspice refuses noise under option KLU.
