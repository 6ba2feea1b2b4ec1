# Baseline error read every event as an imbalance step

When the imbalance step was added to make long, baseline() took a step flag, and the same function then named its time grid's spacing step. The flag was always true, so the 72-digit and PRBS31 runs would have been measured against the run's last stretch instead of the level before the event. The test with a synthetic record that never settles caught it before any record was written: it gave 12.4 mV where 25 mV was right. The spacing has its own name now, and a test checks the step case against the plain one.
