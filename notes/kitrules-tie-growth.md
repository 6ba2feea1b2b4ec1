# LU.b measurement slow, then wrong beside short edges

The first LU.b measurement grew the substrate ties by a 256-sided disk with KLayout's Minkowski sum and bisected on the radius until the grown ties covered every N+ area. It gave the right figures, but each step took 0.7 s, so a scratch field of 230 ties and 1,400 N+ areas needed 13 s. Sizing the merged ties and rounding their convex corners was a hundred times quicker, but it went wrong where an edge next to a concave corner is shorter than the radius, because the rounding cannot fit there. On an L-shaped tie grown by 3 um the result differed from the Minkowski sum by 1.24 um^2.

We now split every tie into convex pieces and size and round each piece by itself before the pieces are merged. This agrees with the Minkowski sum to within 5e-5 of the area, and the scratch field takes 2 s.
