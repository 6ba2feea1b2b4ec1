karlin lin: integrator DC transfer for linear range and HD3

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}
vbuf VDD IBUF 0
vsteer VDD ISTEER 0

* INPUTS
vcm cm 0 {vtcm}
vid id 0 0
ep sp cm id 0 0.5
en sn cm id 0 -0.5
rsp sp INP 50
rsn sn INN 50

* DEVICE UNDER TEST
* VINT is held mid-range, where the loop keeps it.
xdut VDD 0 IREF INP INN VINT IBUF ISTEER RANGE 0 VINT mode_hold mode_holdb mode_off mode_offb core
vhold VINT 0 1.0

.control
save v(id) i(vhold)
dc vid -1 1 1m
let vid = v(id)
let iout = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata lin.txt vid iout
.endc
.end
