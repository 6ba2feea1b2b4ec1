# Benches: the mode nets met a bench's own hold node

After the core gained HOLD, HOLDB, OFF and OFFB as ports, the ugf deck found no input that nulls the integrator. The deck holds VINT through a source on its own node `hold`, and the core's HOLD port was wired to a bench net of the same name (ngspice names are not case-sensitive), so the hold switch sat open at 1 V with the OTA parked on the buffer's output.

Fix: every deck that instantiates the core, the buffer or the steering pair names the mode nets mode_hold, mode_holdb, mode_off and mode_offb.
