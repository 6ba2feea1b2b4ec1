* The cells of bench loopstab
* karlin, extracted by Magic
.subckt karlin VDD VSS IREF INP INN CORP CORN RANGE
.ends
