.subckt steer VDD VSS CTL OUTP OUTN IBIAS HOLD HOLDB OFF OFFB

* PMOS REFERENCE
xmp_in IBIAS IBIAS VDD VDD sg13_hv_pmos w=5u l=10u ng=1       ; 2 uA sunk by the bias block, long for mirror accuracy
xmp_rep vrefs IBIAS VDD VDD sg13_hv_pmos w=5u l=10u ng=1      ; 2 uA into the replica
xmp_tail ntref IBIAS VDD VDD sg13_hv_pmos w=5u l=10u ng=1     ; 2 uA into the tail reference

* TAIL MIRROR
* The reference unit sits under a pair unit driven from VREFS, so its drain is held near the
* tail's own level (0.2-0.35 V) rather than at V_GS. A plain diode lost 1.3 uA of tail at balance.
xmn_tcas ntref vrefs ntbot VSS sg13_hv_nmos w=8u l=0.5u ng=1  ; one pair unit
xmn_tref ntbot ntref VSS VSS sg13_hv_nmos w=20u l=2u ng=2     ; one tail unit at 2 uA
xmn_tail tail ntref VSS VSS sg13_hv_nmos w=480u l=2u ng=48    ; 24 units, gm/ID near 18 so 48 uA holds down to 0.15 V

* STEERING PAIR
xmn_ref OUTP refgate srcp VSS sg13_hv_nmos w=96u l=0.5u ng=12 ; 12 pair units, gm/ID near 22 at 24 uA
xmn_ctl OUTN CTL srcn VSS sg13_hv_nmos w=96u l=0.5u ng=12

* SOURCE RESISTORS
* Each R_S is two halves in series, so that the layout can interleave the two sides A B B A.
xrs_ref_1 srcp srcp_mid VSS rppd w=1u l=5.515u b=0             ; R_S 3.0 kOhm as two halves, each 35 Ohm of end resistance shorter than half a replica unit
xrs_ref_2 srcp_mid tail VSS rppd w=1u l=5.515u b=0
xrs_ctl_1 srcn srcn_mid VSS rppd w=1u l=5.515u b=0
xrs_ctl_2 srcn_mid tail VSS rppd w=1u l=5.515u b=0

* REPLICA HALF
* One pair unit at 2 uA over twelve R_S units has the current density of a pair half at
* balance, so the tail node sits at the floor's 2 uA x 129 kOhm (0.23-0.28 V over the corners).
xmn_rep vrefs vrefs rep0 VSS sg13_hv_nmos w=8u l=0.5u ng=1    ; one pair unit
xrr_1 rep0 rep1 VSS rppd w=1u l=11.3u b=0                     ; 12 x R_S
xrr_2 rep1 rep2 VSS rppd w=1u l=11.3u b=0
xrr_3 rep2 rep3 VSS rppd w=1u l=11.3u b=0
xrr_4 rep3 rep4 VSS rppd w=1u l=11.3u b=0
xrr_5 rep4 rep5 VSS rppd w=1u l=11.3u b=0
xrr_6 rep5 rep6 VSS rppd w=1u l=11.3u b=0
xrr_7 rep6 rep7 VSS rppd w=1u l=11.3u b=0
xrr_8 rep7 rep8 VSS rppd w=1u l=11.3u b=0
xrr_9 rep8 rep9 VSS rppd w=1u l=11.3u b=0
xrr_10 rep9 rep10 VSS rppd w=1u l=11.3u b=0
xrr_11 rep10 rep11 VSS rppd w=1u l=11.3u b=0
xrr_12 rep11 reptail VSS rppd w=1u l=11.3u b=0
xrf_1 reptail floor1 VSS rppd w=1u l=125u b=0                 ; tail floor, 4 x 32 kOhm
xrf_2 floor1 floor2 VSS rppd w=1u l=125u b=0
xrf_3 floor2 floor3 VSS rppd w=1u l=125u b=0
xrf_4 floor3 VSS VSS rppd w=1u l=125u b=0

* REFERENCE FILTER
* The replica, its 2 uA and the bias block put about 150 nV/rtHz on VREFS at 1 MHz, which G_s made
* into 29 pA/rtHz at the outputs. VREFS is outside the loop, so the reference gate takes it through
* a low-pass. The tail cascode stays on VREFS because its gate noise hardly reaches the tail.
xrv_1 vrefs refgate1 VSS rppd w=0.5u l=121.5u b=0            ; 8 x 62.5 kOhm, high so that 4 pF sets the corner
xrv_2 refgate1 refgate2 VSS rppd w=0.5u l=121.5u b=0
xrv_3 refgate2 refgate3 VSS rppd w=0.5u l=121.5u b=0
xrv_4 refgate3 refgate4 VSS rppd w=0.5u l=121.5u b=0
xrv_5 refgate4 refgate5 VSS rppd w=0.5u l=121.5u b=0
xrv_6 refgate5 refgate6 VSS rppd w=0.5u l=121.5u b=0
xrv_7 refgate6 refgate7 VSS rppd w=0.5u l=121.5u b=0
xrv_8 refgate7 refgate8 VSS rppd w=0.5u l=121.5u b=0
xcv refgate VSS cap_cmim w=51.6u l=51.6u                      ; 4 pF, 80 kHz with 500 kOhm, so 12x down at 1 MHz

* REFERENCE HOLD
* The reference gate keeps its voltage through power-down, because recharging it through the filter
* would take five 2 us time constants. The half-size dummy takes back the switch's channel charge.
xmn_hold refgate8 HOLDB refgate VSS sg13_hv_nmos w=1u l=1u ng=1
xmn_hold_d refgate HOLD refgate VSS sg13_hv_nmos w=0.5u l=1u ng=1

* POWER-DOWN
xmp_off_ref IBIAS OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmn_off_tail ntref OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1   ; tail gate, on 2 pF
.ends steer
