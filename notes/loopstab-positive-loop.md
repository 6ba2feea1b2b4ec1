# Loop bench with the correction outputs swapped

With CORP and CORN swapped at the macro's pins the DC-restore loop is positive, and the first loopstab on karlin gave no figure at all. The closed loop's operating point latched VINT at a rail, |T| was 3e-6 at 1 Hz, and the post script stopped on "no loop gain to cross". A row that gives no value is no catch, and the bench would have said nothing about a loop that runs away.

The bench now sets VINT through 1 TH from a source that is first swept to where the OTA's output current is zero. That is the loop's equilibrium whatever its sign, and the inductor is a short at DC and open from 1 Hz up (6 TOhm against 8 GOhm of C_int at 1 Hz). A positive loop also has zero current where the OTA's output meets a rail (0.13 V at tt), so the fine sweep is centred on the point where the TIA output is nulled, which has only one crossing. On the unchanged design the figures moved by under 0.01 kHz and 0.01 deg at tt.

The phase is now unwrapped from the lowest frequency taken within (-270, 90] degrees, where a negative loop lags by at most 90 degrees. Before, a negative real part of T at the lowest frequency was an error. With the outputs swapped the margin at tt is -102.9 deg on the schematic and -100.7 deg at ss_hot on the macro's extraction, so loop_pm fails on a figure.
