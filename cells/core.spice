.subckt core VDD VSS IREF INP INN VINT IBUF ISTEER

* INPUT FILTER
* rppd keeps the corner at 420 kHz within +-10% over the corners; rhigh would spread it 2.5:1.
xrfp INP fp VSS rppd w=0.5u l=181u b=0         ; 94 kOhm, 362 squares
xrfp2 fp inpf VSS rppd w=0.5u l=181u b=0       ; second half, 189 kOhm in all
xrfn INN fn VSS rppd w=0.5u l=181u b=0
xrfn2 fn innf VSS rppd w=0.5u l=181u b=0
xcfp inpf VSS cap_cmim w=36.5u l=36.5u         ; 2 pF, 1/(2 pi 189 kOhm 2 pF) = 420 kHz
xcfn innf VSS cap_cmim w=36.5u l=36.5u

* INTEGRATOR
xota VDD VSS inpf innf VINT sa sb PB ota
xpres sa sb VDD VSS PB NB pres
xbias VDD VSS IREF PB NB IBUF ISTEER bias

* INTEGRATION CAPACITOR
* Four units because the cap_cmim PCell stops at 8 pF.
xcint1 VINT VSS cap_cmim w=57.7u l=57.7u       ; 5 pF
xcint2 VINT VSS cap_cmim w=57.7u l=57.7u
xcint3 VINT VSS cap_cmim w=57.7u l=57.7u
xcint4 VINT VSS cap_cmim w=57.7u l=57.7u

.ends core
