.subckt karlin VDD VSS IREF INP INN CORP CORN RANGE SLEEP

xcore VDD VSS IREF INP INN VINT IBUF ISTEER RANGE SLEEP VCTL HOLD HOLDB OFF OFFB core
xbuf VDD VSS VINT VCTL VCTL IBUF OFF OFFB buf
xsteer VDD VSS VCTL CORP CORN ISTEER HOLD HOLDB OFF OFFB steer
.ends karlin
