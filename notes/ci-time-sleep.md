# CI time with SLEEP: the flat macro's matrix got harder to factor

The first CI run with SLEEP took about 38 minutes and four loop runs at ss_cold hit the bench's 10-minute limit. With the limit at 25 minutes the next run passed in 37 min 12 s (commit 2a251d6), against 21 min 37 s at commit 2bd9fb8. The bench CPU time went from 7,301 s to 14,384 s. SLEEP's own decks are 1,366 s of it, and the loop deck alone went from 5,347 s to 9,406 s.

What was measured, each on 20-60 us of the loop deck run alone on one core from the two CI runs' netlists:
- The Newton iterations and time points are the same within 1% (ss_cold, 60 us: 27,005 against 26,828 iterations).
- The time per iteration is 1.3 times the old one at tt and 2.2 times at ss_cold. `rusage all` puts it in the matrix factorisation: 5.5 s against 2.7 s at tt, 32.7 s against 11.2 s at ss_cold, while loading the devices went up by a fifth.
- The macro has 369 device instances after extraction against 305 (each with the kit model's internal nodes), 201 nets against 169, and 1,512 wiring capacitors against 1,097.

What was tried, on the ss_cold stretch, and did not help: removing the conditioner's 38 devices (8% faster, so it is not the conditioner alone), grounding every coupling capacitor of HOLD, HOLDB, OFF and OFFB (no change), pivrel of 1e-2, 1e-5 and 1e-7 and pivtol of 1e-10 (no change or slower), gmin of 1e-10 and 1e-11 (no change), KLU (factorisation four times faster but 3.6 times the iterations), and flushing denormal numbers to zero (no change).

Still open: the wall time. The obvious levers are fewer loop-length runs (startup_iref alone is ten of the twenty; the cold start needs no data, as the SLEEP issue notes for its own cold start) and running the small configurations beside karlin's. Neither was done here, because the first changes what a row runs on and needs its own comparison.
