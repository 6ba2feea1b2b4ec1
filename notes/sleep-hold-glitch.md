# SLEEP: a glitch on the TIA output when the hold closed

On the macro's extraction at tt the wake-up read 3.85 us instead of the schematic's 1.3 us. The TIA output was back within 1.5 us, but when the hold closed, 3.8 us after SLEEP fell, it jumped to -39 mV for about 2 ns.

Cause: in the core the HOLD, HOLDB and VCTL lines ran side by side in Metal2 at 0.8 um pitch for about 115 um, from the hold switches to the edge. The extraction put 10 fF between HOLDB and VCTL, so HOLDB's 3.3 V edge pushed about 30 fC into VCTL, which the buffer can't hold at that speed, and the steering pair passed it to the TIA inputs.

Fix: the VCTL line runs at y = -6.2 in the core, 2.4 um below HOLDB, where no other Metal2 passes. The coupling fell to 2.5 fF to HOLDB and 1.2 fF to HOLD, and the spike to about 7 mV at tt, ff_hot and ss_cold (5.6-7.1 mV), inside the 10 mV band. The wake-up reads 1.36-1.45 us at every corner in the CI run at commit 2a251d6. A slower edge on HOLD and HOLDB would take the rest, at the price of a longer bias delay on entry. It was not done.
