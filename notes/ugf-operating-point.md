# ugf: the open integrator's operating point fell back to a wrong state

With SLEEP built, the ugf deck read 12.4 kHz at ff_hot with RANGE high on the core's extraction, against 29.6 kHz before, and the row still passed because its band is 10-40 kHz. The model bench, which runs the same deck and refuses a failed source stepping, stopped at the same corner.

Cause: the deck found the nulling input with VINT held through 1 Ohm, then set that resistor to 10^18 Ohm and asked for a fresh operating point, which leaves VINT to the OTA's own output resistance of a few gigaohms. Dynamic gmin, true gmin and source stepping all failed, and ngspice's transient fallback settled elsewhere. The run at commit 2bd9fb8 had failed the same three steppings at that corner, and its fallback happened to land right.

Fix: VINT is held through 10^16 H instead, a short at DC and 63 TOhm at 1 mHz, so the operating point is the one the sweep found and the AC run sees the open integrator. On the extraction at tt and ff_hot, both ranges: 59.71 and 58.75 kHz at RANGE low, 30.16 and 29.59 kHz at RANGE high, with no stepping failure.
