# Layout fault that floated the B well

The first patch for the planted layout fault moved the via that ties the B well from the sa track to the sb track. The sb track lies 0.3 um beyond the end of the B well's tie, so the via landed on nothing and the well floated instead of joining SB. LVS refused it, but that is not the slip the fault stands for. The patch now draws the B well's tie on sb and drops it onto the sb lane the way the A wells' ties are, and LVS reports both input devices' bulks on one net.
