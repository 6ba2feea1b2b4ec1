# SLEEP bench: the time step collapsed where the hold closes

The power-down bench stopped with "Timestep too small" at tt, 3.8 us after SLEEP fell, just as the hold delay's node reached the second Schmitt trigger's threshold. As on the RANGE toggle bench, ngspice blamed the node IREF. The trigger regenerates within nanoseconds at the end of a slow ramp.

Fix: `.options trtol=1` in the SLEEP decks, as in the toggle bench. All ten runs (five corners, both edges) then completed on the schematic, at 37-45 s each.
