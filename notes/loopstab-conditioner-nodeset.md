# loopstab: the operating point failed with the conditioner in the core

In the first CI run with SLEEP, loopstab at ss_cold, IREF 1.8 uA, RANGE high and the 10 kOhm TIA failed the operating point of its +35 uA state (gmin and source stepping), and the transient fallback gave |T| of 1e-8, so the post script stopped. A copy of the run with the conditioner's nodes started in the running state (`.nodeset` on run, hdel, odel, HOLD, HOLDB, OFF and OFFB) converged and gave 45.5, 29.3 and 32.6 kHz with 77.7 deg, in line with the other corners.

The nodeset is in loopstab only. The same lines in rangestep made its tt run with the 10 kOhm TIA start 118 mV off balance, so the other decks were left as they were, where the CI run had converged. signoff writes the schematic names into the extraction's flat names, so one deck serves both views.
