* The cells of bench loopstab
* core, extracted by Magic
.subckt core VDD VSS IREF INP INN VINT IBUF ISTEER RANGE
.ends
* buf, extracted by Magic
.subckt buf VDD VSS INP INM OUT IBIAS
.ends
* steer, extracted by Magic
.subckt steer VDD VSS CTL OUTP OUTN IBIAS
.ends
