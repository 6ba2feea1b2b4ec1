# Linear range fit found the wrong dip

The fit of I = G_m0 V_L tanh(p(u) / V_L) first searched V_L on a 1% grid and refined between the best point's neighbours. On a synthetic tanh with V_L = 1.2 V it returned 1.24 V. The odd polynomial trades against V_L, so the error has a second, shallow dip, and the grid's best point can sit in it. With V_L = 0.15 V the refinement missed the true value because every grid point below it was refused (the current reaches G_m0 V_L there). The search now refines the five lowest dips on a finer grid, each between the grid points either side, and weighs the polynomial's fit by dI/dp so that it is a fit of the current.
