# SLEEP fault: a park switch on the wrong line went unseen

The first planted fault for the mode put the park switch's gate on HOLDB instead of HOLD, so that the OTA's output is tied to VCTL while the loop runs. The open-pin row did not catch it on the macro's extraction: the residual stayed at 0.01-0.26 mV at every corner. With the park switch closed, VINT, the OTA's output and the buffer's output are one node, and the buffer, whose inputs then both sit on its own output, sinks almost no current, so the loop still settles where the OTA's current is zero, which is the TIA's null. A schematic run had read 59 mV at four corners, from an operating point that had landed elsewhere. Swapping the hold switch's gate with its dummy's was caught at four corners (59 mV), but left the OTA's output without any DC path and the operating point failed at ff_hot.

Fix: the fault is now OFF and OFFB swapped at the conditioner's last two inverters (tests/faults/off_offb_swap.patch), which powers karlin down while SLEEP is open. On the macro's extraction the open-pin row reads 175 mV at all five corners, against at most 10 mV, and LVS of the core and the macro still match.
