# Pull-down strips under the Metal1 area

The first DRC of the core with RANGE found 11 M1.d errors, all on the source and drain strips of the RANGE pull-down. Its devices are 0.3 um wide, so each strip is 0.16 by 0.3 um of Metal1. Even with a via's 0.29 um pad on it, the merged shape stays near 0.086 um^2, under the 0.09 um^2 of M1.d. Every strip of the pull-down now runs on 0.3 um below its device, away from the gate strap, which brings each shape to about 0.13 um^2.
