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
xdut VDD 0 IREF INP INN CORP CORN RANGE 0 karlin
vinjp INP TOUT_P dc 0 ac 0.5
vinjn INN TOUT_N dc 0 ac -0.5
xtia CORP CORN TOUT_P TOUT_N tia
iimb CORN CORP dc 0

* OPERATING POINT
* The bench sets VINT through 1 TH, which is a short at DC and open from 1 Hz up (6 TOhm against
* 8 GOhm of C_int). vhold is first swept to where the OTA's output current is zero, which is the
* loop's equilibrium whatever its sign, so a loop that is wrongly made positive still gets its
* loop gain measured at its own balance instead of latching to a rail. A positive loop also has
* zero current where the OTA's output meets a rail, so the fine sweep is centred where the TIA
* output is nulled, which has one crossing.
vhold HOLD 0 dc 1
lhold HOLD xdut.VINT 1e12

* The power-down conditioner's triggers made the operating point fail at ss_cold, and ngspice's
* fallback then left the hold open. These only start its nodes in the running state.
.nodeset v(xdut.xcore.xpowerdown.run)={vdd} v(xdut.xcore.xpowerdown.hdel)=0 v(xdut.xcore.xpowerdown.odel)=0
+ v(xdut.HOLD)=0 v(xdut.HOLDB)={vdd} v(xdut.OFF)=0 v(xdut.OFFB)={vdd}

* THREE STATES
* Balance, then +35 uA and -35 uA of differential imbalance into the TIA input on CORP. The pair compresses
* towards the ends of its range, so G_s and the loop corner are lowest there.
.control
save v(INP) v(INN) v(TOUT_P) v(TOUT_N) i(vhold)
set wr_singlescale
set wr_vecnames

dc vhold 0.1 2.9 10m
let vdiff = v(TOUT_P) - v(TOUT_N)
meas dc vnull_bal when vdiff=0
let low = vnull_bal - 0.05
let high = vnull_bal + 0.05
dc vhold $&low $&high 1m
meas dc vbal when i(vhold)=0
alter vhold dc = vbal
ac dec 40 1 100meg
let tloop = -(v(TOUT_P) - v(TOUT_N)) / (v(INP) - v(INN))
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_bal.txt tre tim

alter iimb dc = 17.5u
dc vhold 0.1 2.9 10m
let vdiff = v(TOUT_P) - v(TOUT_N)
meas dc vnull_pos when vdiff=0
let low = vnull_pos - 0.05
let high = vnull_pos + 0.05
dc vhold $&low $&high 1m
meas dc vpos when i(vhold)=0
alter vhold dc = vpos
ac dec 40 1 100meg
let tloop = -(v(TOUT_P) - v(TOUT_N)) / (v(INP) - v(INN))
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_pos.txt tre tim

alter iimb dc = -17.5u
dc vhold 0.1 2.9 10m
let vdiff = v(TOUT_P) - v(TOUT_N)
meas dc vnull_neg when vdiff=0
let low = vnull_neg - 0.05
let high = vnull_neg + 0.05
dc vhold $&low $&high 1m
meas dc vneg when i(vhold)=0
alter vhold dc = vneg
ac dec 40 1 100meg
let tloop = -(v(TOUT_P) - v(TOUT_N)) / (v(INP) - v(INN))
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_neg.txt tre tim
.endc
.end
