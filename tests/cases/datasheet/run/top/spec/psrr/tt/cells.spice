* The cells of bench psrr
* karlin, extracted by Magic
.subckt karlin VDD VSS IREF INP INN CORP CORN RANGE
.ends
