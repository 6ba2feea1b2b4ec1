.subckt core VDD VSS IREF INP INN VINT IBUF ISTEER RANGE SLEEP VCTL HOLD HOLDB OFF OFFB

* INPUT FILTER
* rppd keeps the corner at 420 kHz within +-10% over the corners; rhigh would spread it 2.5:1.
xrfp INP fp VSS rppd w=0.5u l=181u b=0         ; 94 kOhm, 362 squares
xrfp2 fp inpf VSS rppd w=0.5u l=181u b=0       ; second half, 189 kOhm in all
xrfn INN fn VSS rppd w=0.5u l=181u b=0
xrfn2 fn innf VSS rppd w=0.5u l=181u b=0
xcfp inpf VSS cap_cmim w=36.5u l=36.5u         ; 2 pF, 1/(2 pi 189 kOhm 2 pF) = 420 kHz
xcfn innf VSS cap_cmim w=36.5u l=36.5u

* INTEGRATOR
xota VDD VSS inpf innf oout sa sb PB full half OFF OFFB ota
xpres sa sb VDD VSS PB NB pres
xbias VDD VSS IREF PB NB IBUF ISTEER OFF OFFB bias

* RANGE INPUT
* A floating pin is pulled to VSS, which keeps the default range. The pull-down's gate is on VDD
* rather than a bias line, so it holds before the biases are up.
xmrl1 RANGE VDD rl1 VSS sg13_hv_nmos w=0.3u l=10u ng=1   ; six in series, about 2 uA from a pin at VDD
xmrl2 rl1 VDD rl2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmrl3 rl2 VDD rl3 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmrl4 rl3 VDD rl4 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmrl5 rl4 VDD rl5 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmrl6 rl5 VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
* Three inverters regenerate a slow pin edge, so that full and half switch within nanoseconds of
* each other and the kick meets the stacks it compensates.
xmra_p rangeb RANGE VDD VDD sg13_hv_pmos w=2u l=2u ng=1  ; long, to limit the through current of a pin held mid-rail
xmra_n rangeb RANGE VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmrb_p ranged rangeb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xmrb_n ranged rangeb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmri_p full ranged VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1  ; drives the two switched feet, about 60 fF
xmri_n full ranged VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmrh_p half full VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1    ; complement for the kick capacitor
xmrh_n half full VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* POWER-DOWN
xpowerdown VDD VSS SLEEP HOLD HOLDB OFF OFFB powerdown

* HOLD
* The OTA's output reaches C_int through a minimal switch. While the hold is open the output is
* parked on VCTL, a copy of VINT, so that no charge moves into C_int when it closes again.
xmhold oout HOLDB VINT VSS sg13_hv_nmos w=1u l=1u ng=1         ; minimal, about 1 fC of channel
xmhold_d VINT HOLD VINT VSS sg13_hv_nmos w=0.5u l=1u ng=1      ; half-size dummy takes back that charge
xmpark oout HOLD VCTL VSS sg13_hv_nmos w=1u l=1u ng=1

* INTEGRATION CAPACITOR
* Four units because the cap_cmim PCell stops at 8 pF.
xcint1 VINT VSS cap_cmim w=57.7u l=57.7u       ; 5 pF
xcint2 VINT VSS cap_cmim w=57.7u l=57.7u
xcint3 VINT VSS cap_cmim w=57.7u l=57.7u
xcint4 VINT VSS cap_cmim w=57.7u l=57.7u

.ends core
