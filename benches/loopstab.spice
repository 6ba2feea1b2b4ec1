karlin loopstab: DC-restore loop gain, opened at the steering gate

.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}

* LOOP
* The test source sits between the buffer output and the steering gate. The gate's
* impedance is far above the buffer's output impedance, so the voltage ratio is the loop gain.
xcore VDD 0 IREF TOUT_P TOUT_N VINT IBUF ISTEER RANGE core
xbuf VDD 0 VINT VCTL VCTL IBUF buf
vinj CTL VCTL dc 0 ac 1
xsteer VDD 0 CTL TIN_P TIN_N ISTEER steer
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 0

* THREE STATES
* Balance, then +35 uA and -35 uA of differential imbalance into TIN_P. The pair compresses
* towards the ends of its range, so G_s and the loop corner are lowest there.
.control
save v(VCTL) v(CTL)
set wr_singlescale
set wr_vecnames

op
ac dec 40 1 100meg
let tloop = -v(VCTL) / v(CTL)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_bal.txt tre tim

alter iimb dc = 17.5u
op
ac dec 40 1 100meg
let tloop = -v(VCTL) / v(CTL)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_pos.txt tre tim

alter iimb dc = -17.5u
op
ac dec 40 1 100meg
let tloop = -v(VCTL) / v(CTL)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_neg.txt tre tim
.endc
.end
