karlin loopstab: DC-restore loop gain, opened at the integrator's inputs

.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}

* LOOP
* The loop is opened at karlin's inputs, half the test signal in each leg. The TIA's 50 Ohm
* outputs drive the input filter's 189 kOhm, so the voltage ratio is the loop gain at every
* frequency, and the macro's wiring is inside the loop.
xdut VDD 0 IREF INP INN CORP CORN RANGE karlin
vinjp INP TOUT_P dc 0 ac 0.5
vinjn INN TOUT_N dc 0 ac -0.5
xtia CORP CORN TOUT_P TOUT_N tia
iimb CORN CORP dc 0

* THREE STATES
* Balance, then +35 uA and -35 uA of differential imbalance into the TIA input on CORP. The pair compresses
* towards the ends of its range, so G_s and the loop corner are lowest there.
.control
save v(INP) v(INN) v(TOUT_P) v(TOUT_N)
set wr_singlescale
set wr_vecnames

op
ac dec 40 1 100meg
let tloop = -(v(TOUT_P) - v(TOUT_N)) / (v(INP) - v(INN))
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_bal.txt tre tim

alter iimb dc = 17.5u
op
ac dec 40 1 100meg
let tloop = -(v(TOUT_P) - v(TOUT_N)) / (v(INP) - v(INN))
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_pos.txt tre tim

alter iimb dc = -17.5u
op
ac dec 40 1 100meg
let tloop = -(v(TOUT_P) - v(TOUT_N)) / (v(INP) - v(INN))
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_neg.txt tre tim
.endc
.end
