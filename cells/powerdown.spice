.subckt powerdown VDD VSS SLEEP HOLD HOLDB OFF OFFB

* PIN PULL-DOWN
* A floating pin is pulled to VSS, which keeps the loop running. As on RANGE, the gates are on VDD.
xmpl1 SLEEP VDD pl1 VSS sg13_hv_nmos w=0.3u l=10u ng=1   ; six in series, about 2 uA from a pin at VDD
xmpl2 pl1 VDD pl2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmpl3 pl2 VDD pl3 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmpl4 pl3 VDD pl4 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmpl5 pl4 VDD pl5 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmpl6 pl5 VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1

* PIN SCHMITT TRIGGER
* Thresholds near 0.64 VDD rising and 0.55 VDD falling, so that a falling ramp switches just
* before it crosses VDD/2. Every switch of the mode follows this trigger, never the pin.
xmsp1 sp1 SLEEP VDD VDD sg13_hv_pmos w=10u l=2u ng=1    ; strong pull-up side lifts both thresholds above mid-rail
xmsp2 run SLEEP sp1 VDD sg13_hv_pmos w=10u l=2u ng=1
xmsp3 sp1 run VSS VDD sg13_hv_pmos w=0.3u l=1u ng=1     ; weak feedback, sets the falling threshold
xmsn1 sn1 SLEEP VSS VSS sg13_hv_nmos w=1u l=2u ng=1     ; long, to limit the through current of a pin held mid-rail
xmsn2 run SLEEP sn1 VSS sg13_hv_nmos w=1u l=2u ng=1
xmsn3 sn1 run VDD VSS sg13_hv_nmos w=0.3u l=1u ng=1     ; weak feedback, sets the rising threshold

* HOLD DELAY
* hdel rises within nanoseconds on entry and falls through a long NMOS stack on exit, so that the
* hold closes some microseconds after the biases are released, once the OTA and the tail are back.
xmhu hdel run VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1     ; fast rise, resets the delay at once
xmhd1 hdel run hd1 VSS sg13_hv_nmos w=0.3u l=10u ng=1   ; slow fall, twelve in series
xmhd2 hd1 run hd2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd3 hd2 run hd3 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd4 hd3 run hd4 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd5 hd4 run hd5 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd6 hd5 run hd6 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd7 hd6 run hd7 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd8 hd7 run hd8 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd9 hd8 run hd9 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd10 hd9 run hd10 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd11 hd10 run hd11 VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmhd12 hd11 run VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
xchd hdel VSS cap_cmim w=36.5u l=36.5u                  ; 2 pF

* HOLD SCHMITT TRIGGER
* The slow edge of hdel would switch a plain inverter more than once with ripple on the rail.
xmtp1 tp1 hdel VDD VDD sg13_hv_pmos w=10u l=2u ng=1     ; as the pin's trigger
xmtp2 hdb hdel tp1 VDD sg13_hv_pmos w=10u l=2u ng=1
xmtp3 tp1 hdb VSS VDD sg13_hv_pmos w=0.3u l=1u ng=1
xmtn1 tn1 hdel VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmtn2 hdb hdel tn1 VSS sg13_hv_nmos w=1u l=2u ng=1
xmtn3 tn1 hdb VDD VSS sg13_hv_nmos w=0.3u l=1u ng=1
xmhp HOLD hdb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1     ; drives the hold and park gates across the macro
xmhn HOLD hdb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmhbp HOLDB HOLD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xmhbn HOLDB HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* BIAS DELAY
* odel rises through a long PMOS on entry, so that the biases go off after the hold has opened,
* and falls at once on exit.
xmou1 od1 run VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1    ; slow rise, two in series
xmou2 odel run od1 VDD sg13_hv_pmos w=0.3u l=10u ng=1
xmod odel run VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1     ; fast fall, releases the biases at once
xcod odel VSS cap_cmim w=11.5u l=11.5u                  ; 200 fF
xmobp OFFB odel VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1   ; drives the switches of every block
xmobn OFFB odel VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
xmop OFF OFFB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
xmon OFF OFFB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends powerdown
