.subckt pres A B VDD VSS PB NB

* ELEMENT
* Wide short devices face the outer terminals and the narrow long ones meet at mid, so the
* block that is reverse-biased for one polarity is the wide one; the other order rose 30% at 400 mV.
xma A VG ja ja sg13_hv_pmos w=20u l=1u ng=2          ; W/L 20, drops little, bulk on its own junction
xmb ja VG mid ja sg13_hv_pmos w=5u l=9u ng=1         ; W/L 0.56 at 6 uA keeps about 0.67 V of overdrive
xmd mid VG jb jb sg13_hv_pmos w=5u l=9u ng=1         ; mirror image of xmb
xmc jb VG B jb sg13_hv_pmos w=20u l=1u ng=2          ; mirror image of xma

* GATE BIAS
xmbias VG VG mid mid sg13_hv_pmos w=5u l=9u ng=1     ; same as xmb so the element tracks its own bias
xms1 ms PB VDD VDD sg13_hv_pmos w=48u l=6.5u ng=6    ; 6 uA source, 2 x the PB diode
xms2 mid PB ms VDD sg13_hv_pmos w=48u l=6.5u ng=6
xmk1 VG NB mk VSS sg13_hv_nmos w=12.5u l=10u ng=2    ; 6 uA sink, 2.5 x the NB diode
xmk2 mk NB VSS VSS sg13_hv_nmos w=12.5u l=10u ng=2
.ends pres
