# SLEEP: the power-down current crept down for milliseconds

With the first set of power-down switches (bias lines, cascode gates, buffer references and output gates), the current out of VDD at ss_cold was still 0.30 uA after 1 ms of power-down and falling slowly (5.9 uA at 50 us, 1.1 uA at 400 us). At ff_hot it was 4 nA.

Cause: nodes left floating drifted for milliseconds. In the buffer the class-AB gates nclass and pclass fell and rose through subthreshold diodes, and xmn_class and xmp_class, whose drains and sources the switches had put at VDD and VSS (gate_p and gate_n), conducted between the rails as long as their gates were still near a threshold. Saving every node at 500 us and 1 ms at ss_cold showed nclass and pclass as the nodes still moving.

Fix: the PMOS mirror gate pd in the OTA, and pcascode, mirror, pclass and nclass in the buffer, now go to their rails too. The current out of VDD after 1 ms is now 5 pA to 2 nA over the five corners (schematic), and settles within microseconds.
