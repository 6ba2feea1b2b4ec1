.subckt ota VDD VSS INP INN OUT SA SB PB FULL HALF OFF OFFB

* INPUT PAIR
* Each device sits in its own n-well with its bulk on the other device's source.
xm1a da INP SA SB sg13_hv_pmos w=20u l=2u ng=2       ; weak inversion, 40 um^2 a device (w is the total), 1.0 mV pair sigma
xm1b db INN SB SA sg13_hv_pmos w=20u l=2u ng=2

* SOURCE CURRENTS
xmsa1 sa1 PB VDD VDD sg13_hv_pmos w=24u l=6.5u ng=3  ; 3 uA copy of the PB diode, 312 um^2 at about 0.27 V overdrive
xmsa2 SA PB sa1 VDD sg13_hv_pmos w=24u l=6.5u ng=3
xmsb1 sb1 PB VDD VDD sg13_hv_pmos w=24u l=6.5u ng=3
xmsb2 SB PB sb1 VDD sg13_hv_pmos w=24u l=6.5u ng=3

* CASCODE BIAS
* Two 1.5 uA branches set the cascode gates about one overdrive above the mirrors' own gates.
xmcb1 cb1 PB VDD VDD sg13_hv_pmos w=12u l=6.5u ng=3  ; half the source current
xmcb2 vcn PB cb1 VDD sg13_hv_pmos w=12u l=6.5u ng=3
xmcn1 vcn vcn cn1 VSS sg13_hv_nmos w=1u l=9u ng=1    ; W/L 0.037, twice the mirrors' overdrive
xmcn2 cn1 vcn cn2 VSS sg13_hv_nmos w=1u l=9u ng=1
xmcn3 cn2 vcn VSS VSS sg13_hv_nmos w=1u l=9u ng=1
xmck1 vcp vcn ck1 VSS sg13_hv_nmos w=1u l=9u ng=1    ; 1.5 uA copy of the branch above
xmck2 ck1 vcn ck2 VSS sg13_hv_nmos w=1u l=9u ng=1
xmck3 ck2 vcn VSS VSS sg13_hv_nmos w=1u l=9u ng=1
xmcp vcp vcp VDD VDD sg13_hv_pmos w=2u l=9u ng=1     ; W/L 0.22, twice the PMOS mirror's overdrive

* SIDE A MIRROR
* The output is two equal stacks, and FULL low opens the second one's foot switch, which halves
* G_m. Every stack ends in a foot switch at one current density, so that each drops the same.
xmad_c da vcn nad VSS sg13_hv_nmos w=10u l=1u ng=2   ; cascode, low overdrive
xmad_1 nad da ad1 VSS sg13_hv_nmos w=11u l=9u ng=2   ; 4 x 9 um stack, 396 um^2 at about 0.33 V overdrive
xmad_2 ad1 da ad2 VSS sg13_hv_nmos w=11u l=9u ng=2
xmad_3 ad2 da ad3 VSS sg13_hv_nmos w=11u l=9u ng=2
xmad_4 ad3 da adf VSS sg13_hv_nmos w=11u l=9u ng=2
xmad_s adf VDD VSS VSS sg13_hv_nmos w=11u l=1u ng=2   ; two switch units for two stack units, under 1 mV
xmao_c OUT vcn nao VSS sg13_hv_nmos w=5u l=1u ng=1   ; one finger of the diode's cascode
xmao_1 nao da ao1 VSS sg13_hv_nmos w=5.5u l=9u ng=1  ; one finger of the diode stack, half its current
xmao_2 ao1 da ao2 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmao_3 ao2 da ao3 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmao_4 ao3 da aof VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmao_s aof VDD VSS VSS sg13_hv_nmos w=5.5u l=1u ng=1  ; one switch unit, always on
xmax_c OUT vcn nax VSS sg13_hv_nmos w=5u l=1u ng=1   ; second output stack, as the first
xmax_1 nax da ax1 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmax_2 ax1 da ax2 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmax_3 ax2 da ax3 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmax_4 ax3 da axf VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmax_s axf FULL VSS VSS sg13_hv_nmos w=5.5u l=1u ng=1 ; off at RANGE high

* SIDE B MIRROR
xmbd_c db vcn nbd VSS sg13_hv_nmos w=10u l=1u ng=2
xmbd_1 nbd db bd1 VSS sg13_hv_nmos w=11u l=9u ng=2
xmbd_2 bd1 db bd2 VSS sg13_hv_nmos w=11u l=9u ng=2
xmbd_3 bd2 db bd3 VSS sg13_hv_nmos w=11u l=9u ng=2
xmbd_4 bd3 db bdf VSS sg13_hv_nmos w=11u l=9u ng=2
xmbd_s bdf VDD VSS VSS sg13_hv_nmos w=11u l=1u ng=2
xmbo_c pd vcn nbo VSS sg13_hv_nmos w=5u l=1u ng=1
xmbo_1 nbo db bo1 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbo_2 bo1 db bo2 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbo_3 bo2 db bo3 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbo_4 bo3 db bof VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbo_s bof VDD VSS VSS sg13_hv_nmos w=5.5u l=1u ng=1
xmbx_c pd vcn nbx VSS sg13_hv_nmos w=5u l=1u ng=1
xmbx_1 nbx db bx1 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbx_2 bx1 db bx2 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbx_3 bx2 db bx3 VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbx_4 bx3 db bxf VSS sg13_hv_nmos w=5.5u l=9u ng=1
xmbx_s bxf FULL VSS VSS sg13_hv_nmos w=5.5u l=1u ng=1

* PMOS MIRROR
xmpd_1 pd1 pd VDD VDD sg13_hv_pmos w=24u l=6.5u ng=3 ; as the source devices, 312 um^2
xmpd_2 ppd pd pd1 VDD sg13_hv_pmos w=24u l=6.5u ng=3
xmpd_c pd vcp ppd VDD sg13_hv_pmos w=20u l=1u ng=2   ; cascode, low overdrive
xmpo_1 po1 pd VDD VDD sg13_hv_pmos w=24u l=6.5u ng=3
xmpo_2 ppo pd po1 VDD sg13_hv_pmos w=24u l=6.5u ng=3
xmpo_c OUT vcp ppo VDD sg13_hv_pmos w=20u l=1u ng=2

* RANGE KICK
* When RANGE switches, pd must move by 100-126 mV, and for about 300 ns the PMOS output keeps
* its old current while side A has already switched, which puts some 200 fC on Cint. The
* complement of FULL pushes the same charge into pd at the edge.
xckick pd HALF cap_cmim w=6u l=6u                    ; 54 fF, sized on the toggle bench at the five corners

* POWER-DOWN
* PB off leaves the cascode gates floating, so they are taken to the rails. The PMOS mirror's gate
* goes to VDD too, since its diode would otherwise charge 1.4 pF from VDD for milliseconds.
xmn_off_vcn vcn OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmp_off_vcp vcp OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xmp_off_pd pd OFFB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends ota
