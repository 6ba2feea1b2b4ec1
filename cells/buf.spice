.subckt buf VDD VSS INP INM OUT IBIAS OFF OFFB

* REFERENCES
xmp_ref IBIAS IBIAS VDD VDD sg13_hv_pmos w=4u l=4u ng=1                      ; 2 uA from the bias cell, long for mirror accuracy
xmp_nref nbias IBIAS VDD VDD sg13_hv_pmos w=4u l=4u ng=1                     ; 1:1, 2 uA
xmn_nref nbias nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=1                     ; low overdrive, so the sinks saturate at 0.16 V

* CASCODE GATES
xmn_pcas_sink pcascode nbias VSS VSS sg13_hv_nmos w=4u l=2u ng=1             ; 1 uA
xmp_pcas pcascode pcascode VDD VDD sg13_hv_pmos w=1u l=4u ng=1               ; VDD - 1.2 V, top mirror V_SD near 0.3 V
xmp_ncas_source ncascode IBIAS VDD VDD sg13_hv_pmos w=2u l=4u ng=1           ; 1 uA
xmn_ncas ncascode ncascode VSS VSS sg13_hv_nmos w=0.8u l=10u ng=1            ; 1.15 V, bottom sink V_DS near 0.35 V

* CLASS-AB GATES
* Each gate sits two replica diodes from its rail, so the output quiescent current follows the diode current.
xmn_pclass_sink pclass nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=1             ; 2 uA
xmp_pclass_out pclass_mid pclass_mid VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1   ; 1/6 of the output PMOS
xmp_pclass_ab pclass pclass pclass_mid VDD sg13_hv_pmos w=4u l=1u ng=1       ; as xmp_class, bulk on VDD like it
xmp_nclass_source nclass IBIAS VDD VDD sg13_hv_pmos w=4u l=4u ng=1           ; 2 uA
xmn_nclass_out nclass_mid nclass_mid VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1   ; 1/6 of the output NMOS
xmn_nclass_ab nclass nclass nclass_mid VSS sg13_hv_nmos w=1u l=1u ng=1       ; as xmn_class

* INPUT PAIRS
xmp_tail ptail IBIAS VDD VDD sg13_hv_pmos w=6u l=4u ng=1                     ; 3 uA
xmp_inp fold_nr INP ptail ptail sg13_hv_pmos w=20u l=1u ng=2                 ; 26 uS at 1.5 uA, own n-well
xmp_inm fold_nl INM ptail ptail sg13_hv_pmos w=20u l=1u ng=2                 ; as xmp_inp
xmn_tail ntail nbias VSS VSS sg13_hv_nmos w=12u l=2u ng=2                    ; 3 uA
xmn_inp fold_pr INP ntail VSS sg13_hv_nmos w=10u l=1u ng=2                   ; 32 uS at 1.5 uA
xmn_inm fold_pl INM ntail VSS sg13_hv_nmos w=10u l=1u ng=2                   ; as xmn_inp

* SUMMING STAGE
xmp_top_l fold_pl mirror VDD VDD sg13_hv_pmos w=16u l=1u ng=2                ; 2.5-5.5 uA, density of the output PMOS
xmp_top_r fold_pr mirror VDD VDD sg13_hv_pmos w=16u l=1u ng=2                ; as xmp_top_l
xmp_cas_l mirror pcascode fold_pl VDD sg13_hv_pmos w=8u l=1u ng=1            ; low-voltage cascode, 0.15 V saturation
xmp_cas_r gate_p pcascode fold_pr VDD sg13_hv_pmos w=8u l=1u ng=1            ; as xmp_cas_l
xmn_cas_l float ncascode fold_nl VSS sg13_hv_nmos w=4u l=1u ng=1             ; 0.15 V saturation at 2.5 uA
xmn_cas_r gate_n ncascode fold_nr VSS sg13_hv_nmos w=4u l=1u ng=1            ; as xmn_cas_l
xmn_sink_l fold_nl nbias VSS VSS sg13_hv_nmos w=16u l=2u ng=2                ; 4 uA, tail/2 plus 2.5 uA of branch
xmn_sink_r fold_nr nbias VSS VSS sg13_hv_nmos w=16u l=2u ng=2                ; as xmn_sink_l

* FLOATING SOURCE AND CLASS-AB CONTROL
xmp_float float pclass mirror VDD sg13_hv_pmos w=4u l=1u ng=1                ; copy of xmp_class for the mirror side
xmn_float mirror nclass float VSS sg13_hv_nmos w=1u l=1u ng=1                ; copy of xmn_class
xmp_class gate_n pclass gate_p VDD sg13_hv_pmos w=4u l=1u ng=1               ; about 1.4 uA, 30 kOhm link with xmn_class
xmn_class gate_p nclass gate_n VSS sg13_hv_nmos w=1u l=1u ng=1               ; about 1.0 uA

* OUTPUT STAGE
xmp_out OUT gate_p VDD VDD sg13_hv_pmos w=24u l=0.5u ng=6                    ; 19 uA quiescent, 6 x replica
xmn_out OUT gate_n VSS VSS sg13_hv_nmos w=6u l=0.5u ng=6                     ; 6 x replica

* COMPENSATION
* Only the NMOS gate has a Miller capacitor. gate_p follows VDD, so a capacitor from it to OUT would
* inject supply ripple into the summing node. Its capacitor goes to VDD instead, and integrates the
* NMOS pair's signal there.
xc_miller OUT gate_n cap_cmim w=30.5u l=30.5u                                ; 1.4 pF, 6.5 MHz unity gain
xc_supply gate_p VDD cap_cmim w=25.8u l=25.8u                                ; 1.0 pF, as the Miller capacitor seen from the NMOS pair

* POWER-DOWN
* Both output gates go to their rails and the output to VSS, which also turns the steering pair's
* control side off. The class-AB gates go to their rails too, because xmn_class and xmp_class would
* otherwise conduct from gate_p to gate_n for milliseconds as their gates drift.
xmp_off_ref IBIAS OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmp_off_pcas pcascode OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmp_off_pclass pclass OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmp_off_mirror mirror OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmn_off_nref nbias OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmn_off_nclass nclass OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmp_off_gate gate_p OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmn_off_gate gate_n OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmn_off_out OUT OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends buf
