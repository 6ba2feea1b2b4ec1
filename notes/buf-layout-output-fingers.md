# Output fingers not equal to the replica's

The schematic had xmp_out as w=24u ng=3 and xmn_out as w=6u ng=1, while their class-AB replicas are single fingers of 4 um and 1 um. We drew both outputs as six fingers of the replica's width, so that the 1:6 ratio is six equal units side by side with the replica, and changed the schematic to ng=6. The kit's KLayout LVS passed before the schematic was changed, because it merges parallel fingers and compares the total width, so the ng in cells/buf.spice must be kept equal to the drawing by hand.
