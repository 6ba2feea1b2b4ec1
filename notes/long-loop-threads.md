# Loop runs of make long took two threads

The loop deck of model/long.py set no thread count, and ngspice, built with OpenMP, took two threads for every run. A 63 us run at 1.25 Gb/s held 199% of a core for 127 s, so three jobs of make long took six cores. On one thread the same run takes 116 s, because the second thread does little on a deck of this size. The deck now sets `.option num_threads=1`, as the signoff configurations do, and make long runs two jobs.
