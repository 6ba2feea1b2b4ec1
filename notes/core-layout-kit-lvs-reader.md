# Kit LVS read no schematic from the core's cell files

The kit's KLayout LVS, given the four cell files of the core as they are, reported "Netlists don't match" against an empty schematic, and its script still exited 0. Its reader takes the kit's devices as M, C and R elements, while our cells call them as subcircuits (xm1a ... sg13_hv_pmos), as ngspice needs. make lvs now rewrites those calls as element lines in the netlist that it hands to the deck, and takes the deck's Status line as its verdict. The deck then matches the core.
