# SLEEP: the hold closed before the steering tail was back

The first conditioner discharged the hold delay's 1 pF through four 0.3/10 um NMOS in series. On the schematic at tt the hold closed 0.9 us after SLEEP fell, while the TIA output was still 175 mV away because the steering tail's gate had not yet come back. The OTA integrated that error for about half a microsecond, and VINT moved by 46 mV (825 mV to 779 mV) before the loop worked it off. The wake-up still passed (2.1 us), but only because the loop is fast enough to recover from the error the hold had just let in.

Cause: the stack's current at a full gate drive is about 2 uA, ten times what the plan assumed, so the delay came out near 0.9 us instead of about 5 us.

Fix: twelve devices in series and 2 pF. The hold now closes 4.3-4.8 us after the release at tt, ss_cold and ff_hot, while the biases, the buffer and the tail are back after 1.5-2 us, and VINT moves by under 1 mV at the close. The pull-up that resets the delay on entry went from 2 um to 4 um wide so that the hold still opens within 40 ns on 2 pF.
