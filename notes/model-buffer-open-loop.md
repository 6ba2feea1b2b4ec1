# Buffer open loop would not find its operating point

The model bench first closed the buffer's loop for DC through 1 TOhm, with 1 F to ground at the inverting input. At tt the operating point failed in gmin and source stepping and fell back to a transient one, and the open-loop gain came out near 1e-19. A conductance of 1e-12 S is what gmin stepping adds itself, so the loop was not held. The feedback is now 1 GH with the same 1 F, which is a short at DC and open from well under 1 Hz. The bench also fails a deck whose log says that source stepping failed, so a silent transient operating point can't pass.
