# RANGE toggle: the PMOS mirror lags side A

The first toggle bench moved the TIA output by 6.0-8.8 mV over the five corners (schematic, +35 uA, 5 kOhm TIA), against a 10 mV limit, with the fast and the slow RANGE edge alike. VINT stepped by 9-13 mV at every edge and then settled through the loop.

Cause: side A's output halves the moment its second stack's foot switch opens, but side B reaches VINT through the PMOS mirror. The mirror's gate node pd carries about 2 pF and has to move by 100-126 mV when its current halves, which takes about 300 ns, and for that time the PMOS output still delivers its old current. About 200 fC lands on Cint at every edge, positive when RANGE rises and negative when it falls. The inverter sharpens a 1 us edge to a few nanoseconds, so the slow edge does not help.

Fix: a second inverter makes the complement of FULL, and a 54 fF cap_cmim from it to pd pushes the charge that pd has to move at the edge, so the PMOS output switches with side A. Swept on the schematic at tt, ff_hot and ss_cold, 4 um gave 3.8-6.1 mV, 5 um 2.5-4.7 mV, 6 um 2.2-3.0 mV, 6.5 um 2.7-3.0 mV and 8 um 5.1-5.4 mV (the last overshooting). At 6 um the five corners gave 1.9-3.0 mV. When RANGE is low the capacitor holds pd to VSS, which adds about 3% to pd's capacitance.

A review of the change then found that a slow pin defeated the kick. With one inverter on the pin, full crossed the switches' threshold about 1.7 us away from the moment half switched on a 50 us ramp, so the kick landed as an error of its own: 15.2 mV at ff_hot with a 10 kOhm TIA. Three inverters now regenerate the pin's edge before full, and the toggle bench adds 50 us ramps and runs again with the 10 kOhm TIA as an own row. On the schematic the ramps now give the same as the fast edges, 1.9-3.0 mV with 5 kOhm and 3.9-6.0 mV with 10 kOhm over the five corners.

The kick's charge follows VDD, while pd's move follows the process (100.5 mV at ff_cold to 125.9 mV at ss_hot, the same within 0.2 mV from 3.0 V to 3.6 V), so it cancels between 56% and 148% of the lag over the corners and supplies. That leaves 3.95 mV at ff_hot and 3.0 V with 5 kOhm, inside the 10 mV limit, so we kept it. While RANGE is low the capacitor holds pd to VSS, which costs 7-11 dB of rail rejection at 100 kHz (48 dB instead of 55-59 dB at the corners, schematic), still well above the 30 dB limit.
