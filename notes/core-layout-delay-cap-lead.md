# Delay capacitor lead and the thick-oxide gap

The first DRC of the core with the power-down conditioner found two TM1.a errors and one TGO.e error. The TopMetal1 lead from the hdel via stack ran into the bottom edge of the xchd plate, so the two shapes merged into a step 0.04 um high. The lead now enters the plate 2 um above its edge. The conditioner's ThickGateOx also stopped 0.49 um above that of the RANGE input, against 0.86 um (TGO.e), so it now reaches down into the RANGE input's.
