# RANGE toggle: the PMOS mirror lags side A

The first toggle bench moved the TIA output by 6.0-8.8 mV over the five corners (schematic, +35 uA, 5 kOhm TIA), against a 10 mV limit, with the fast and the slow RANGE edge alike. VINT stepped by 9-13 mV at every edge and then settled through the loop.

Cause: side A's output halves the moment its second stack's foot switch opens, but side B reaches VINT through the PMOS mirror. The mirror's gate node pd carries about 2 pF and has to move by about 80 mV when its current halves, which takes about 300 ns, and for that time the PMOS output still delivers its old current. About 200 fC lands on Cint at every edge, positive when RANGE rises and negative when it falls. The inverter sharpens a 1 us edge to a few nanoseconds, so the slow edge does not help.

Fix: a second inverter makes the complement of FULL, and a 54 fF cap_cmim from it to pd pushes the charge that pd has to move at the edge, so the PMOS output switches with side A. Swept on the schematic at tt, ff_hot and ss_cold, 4 um gave 3.8-6.1 mV, 5 um 2.5-4.7 mV, 6 um 2.2-3.0 mV, 6.5 um 2.7-3.0 mV and 8 um 5.1-5.4 mV (the last overshooting). At 6 um the five corners gave 1.9-3.0 mV. When RANGE is low the capacitor holds pd to VSS, which adds about 3% to pd's capacitance.
