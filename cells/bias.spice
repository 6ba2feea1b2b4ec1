.subckt bias VDD VSS IREF PB NB IBUF ISTEER OFF OFFB

* REFERENCE DIODE
xmn_ref_1 IREF IREF nr1 VSS sg13_hv_nmos w=5u l=10u ng=1     ; 2 uA near 0.2 V overdrive, upper half of a 20 um stack
xmn_ref_2 nr1 IREF VSS VSS sg13_hv_nmos w=5u l=10u ng=1      ; lower half

* PB DIODE
* The PMOS diode is the OTA's source device, so PB sets I_B = 3 uA in the OTA at every corner.
xmn_pb_1 PB IREF np1 VSS sg13_hv_nmos w=7.5u l=10u ng=1      ; 1.5 x reference, 3 uA, which centres the loop corner over IREF +-10%
xmn_pb_2 np1 IREF VSS VSS sg13_hv_nmos w=7.5u l=10u ng=1
xmp_pb_1 pp1 PB VDD VDD sg13_hv_pmos w=24u l=6.5u ng=3       ; 312 um^2 stack, about 0.27 V overdrive
xmp_pb_2 PB PB pp1 VDD sg13_hv_pmos w=24u l=6.5u ng=3

* NB DIODE
* Fed from PB rather than IREF, so the pseudo-resistor's source and sink come from one PMOS reference.
xmp_nb_1 pn1 PB VDD VDD sg13_hv_pmos w=19.2u l=6.5u ng=3     ; 0.8 x PB device, 2.4 uA
xmp_nb_2 NB PB pn1 VDD sg13_hv_pmos w=19.2u l=6.5u ng=3
xmn_nb_1 NB NB nn1 VSS sg13_hv_nmos w=5u l=10u ng=1          ; the pseudo-resistor sink is this device
xmn_nb_2 nn1 NB VSS VSS sg13_hv_nmos w=5u l=10u ng=1

* BUFFER AND STEERING REFERENCES
* Sunk from the diodes of the buffer and the steering pair, which make their own gate voltages.
xmn_buf_1 IBUF IREF nb1 VSS sg13_hv_nmos w=5u l=10u ng=1     ; 2 uA
xmn_buf_2 nb1 IREF VSS VSS sg13_hv_nmos w=5u l=10u ng=1
xmn_str_1 ISTEER IREF ns1 VSS sg13_hv_nmos w=5u l=10u ng=1   ; 2 uA
xmn_str_2 ns1 IREF VSS VSS sg13_hv_nmos w=5u l=10u ng=1

* POWER-DOWN
* The reference keeps flowing into IREF, so its diode is bypassed rather than opened. Every mirror
* gate then sits at VSS and PB at VDD.
xmn_off_ref IREF OFF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1     ; 2.2 uA at under 10 mV
xmp_off_pb PB OFFB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1       ; on 6.5 pF of gate, so PB is released within nanoseconds
xmn_off_nb NB OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends bias
