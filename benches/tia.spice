* TIA model: 100 Ohm and 0.4 pF at each input, rt differential (5 kOhm unless a deck sets it), 500 MHz pole, outputs at vtcm through 50 Ohm
.param rt=5k

.subckt tia TIN_P TIN_N TOUT_P TOUT_N

* INPUTS
vbias vin 0 {vtin}
rin_p TIN_P vin 100
rin_n TIN_N vin 100
cin_p TIN_P 0 0.4p
cin_n TIN_N 0 0.4p

* TRANSIMPEDANCE
* Only the differential input current reaches the outputs, as with an ideal common-mode loop.
gsense 0 dif TIN_P TIN_N 0.01
rdif dif 0 {rt/2}
cdif dif 0 {127f*5k/rt}      ; 1/(2 pi 500 MHz rt/2), 127 fF at 5 kOhm

* OUTPUTS
bout_p op 0 v={vtcm} - v(dif)
bout_n on 0 v={vtcm} + v(dif)
rout_p op TOUT_P 50
rout_n on TOUT_N 50
.ends tia
