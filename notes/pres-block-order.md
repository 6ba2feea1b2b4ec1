# Pseudo-resistor linear only with the wide devices outside

With the narrow long devices at the outer terminals and the wide short ones meeting at the middle node, the element's resistance rose 30% at 400 mV across it and 57% at 500 mV (scratch DC sweep at tt, 2 V common mode). Each narrow device then saturates as soon as its block is reverse-biased, and the wide device has no room to take over.

We put the wide short device on each outer terminal and the narrow long device toward the middle, where M_bias has its source, so the element is built as two composite blocks in opposite series with the junction bulks between the devices. The same sweep then rose 1% at 400 mV and 3% at 500 mV.
