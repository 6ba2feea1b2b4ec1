# Loop bench: the scaled data source had no path to ground

To scale the data with rt, the loop deck first drove the PRBS7 source into a zero-volt source between two nodes of its own and copied that current into the TIA inputs with an F source. Both nodes touched only the two sources, so they had no DC path to ground, and every loop run stopped at its operating point ("Transient op failed, timestep too small") at RANGE low as well as high. The pattern source now drives one node against ground through the zero-volt source, as the line-rate deck does, and the F source copies its current scaled by 5 kOhm over rt.
