.subckt karlin VDD VSS IREF INP INN CORP CORN RANGE

xcore VDD VSS IREF INP INN VINT IBUF ISTEER RANGE core
xbuf VDD VSS VINT VCTL VCTL IBUF buf
xsteer VDD VSS VCTL CORP CORN ISTEER steer

* ESTIMATED WIRE LOADS
cwctl VCTL VSS 50f
cwcorp CORP VSS 40f
cwcorn CORN VSS 40f
cwbuf IBUF VSS 20f
cwsteer ISTEER VSS 20f
.ends karlin
