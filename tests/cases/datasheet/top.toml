[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[cell]]
name = "karlin"
schematic = "cells/karlin.spice"
layout = "build/layout/karlin.gds"
lef = "tests/cases/datasheet/karlin.lef"
ports = "VDD VSS IREF INP INN CORP CORN RANGE"

[[bench]]
name = "psrr"
deck = "benches/psrr.spice"

[[spec]]
name = "psrr"
figure = "psrr.psrr100k_db"
min = 30
unit = "dB"
about = "Rail rejection at 100 kHz on the extracted macro"
