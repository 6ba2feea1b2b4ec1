.subckt karlin VDD VSS IREF INP INN CORP CORN RANGE

xcore VDD VSS IREF INP INN VINT IBUF ISTEER RANGE core
xbuf VDD VSS VINT VCTL VCTL IBUF buf
xsteer VDD VSS VCTL CORP CORN ISTEER steer
.ends karlin
