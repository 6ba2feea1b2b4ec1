# Metal2 notch between two close via pads

The first DRC of the steering pair found two M2.b errors at (92.9, 16.8). The lower tail reference half's drain (ntbot) is reached from a Metal3 riser 0.5 um to its side, through a via pad on each and a 0.3 um Metal2 wire between them. The 0.38 um pads stood 0.12 um apart, so the thinner wire left a notch 0.04 um deep above and below it, which the deck reads as a spacing. The wire is now drawn as tall as the pads.
