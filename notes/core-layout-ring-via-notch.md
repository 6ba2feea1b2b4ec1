# Metal1 notch where a ring via met a strip

With the two extra RANGE inverters in place, the substrate ring around the inverters and the pull-down starts 5.26 um further left, and the first DRC found one M1.b error at (146.8, -3.75). The five vias that join the ring's bottom rail to the Metal5 of xcfn were spread evenly from the ring's left end, and one now landed 0.1 um from the pull-down's VSS strip where it ends on the rail. A via's Metal1 pad is 0.29 um tall against the rail's 0.28 um, so it stands 5 nm above the rail and left a notch beside the strip, which the deck reads as a spacing. The vias are now spread under the pull-down only, where no strip comes down onto the rail.
