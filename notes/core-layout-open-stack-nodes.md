# Stack nodes left open in the first LVS

In the first Magic LVS of the core, sa1, sb1, cb1 and the other inner nodes of the PMOS stacks were open. The Metal2 lane over the first device's odd strips stopped at its last strip and never reached the lane over the second device. Later, when the pseudo-resistor's source became w=48u ng=6, only strips 0 and 2 of its first device were tied to VDD, as written for three fingers, and its other two even strips floated. The lane is now carried on to the second device's first strip, and every even strip of a first device is tied, whatever the finger count.
