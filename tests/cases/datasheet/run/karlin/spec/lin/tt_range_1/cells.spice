* The cells of bench lin
* core, extracted by Magic
.subckt core VDD VSS IREF INP INN VINT IBUF ISTEER RANGE
.ends
