# Slew rate from the largest dV/dt was the step's feed-through

The buffer's slew rate was first the largest dV/dt of its output after a 1 ns input step, which gave 107 V/us at tt. The output jumps by a few tens of millivolts at the step through the input devices' capacitance, and that spike set the figure. The transition itself runs at 2.8 V/us. The rate is now taken between 20% and 80% of each step, rising and falling, and the model takes the smaller.
