# TopMetal1 pads against the core's filter capacitors

The first DRC of the macro found five TM1.b errors and two M2.b errors. The TopMetal1 pads of the core's VSS access and of ISTEER's drop to TopMetal1 were placed 1.64 um from the filter capacitors' top plates as core.py records them, but the cmim PCell draws its TopMetal1 0.52 um larger than that record on every side, so the pads stood about 1.1 um from the real plates. Both pads now keep 1.64 um from the plates as read from core.gds (x up to 157.92 um, y down to -8.18 um in the core's frame), and the channel was widened by 0.5 um so that ISTEER's TopVia2 keeps 2 um from the VSS strap.

The Metal2 errors were a notch between the VCTL via on the steering pair's CTL line and a gate via of that line 0.1 um beside it. The VCTL via now stands on that gate via.
