karlin sleep: power-down current, output leakage, droop and wake-up after 1 ms of power-down

.include benches/tia.spice

* SUPPLY AND REFERENCE
* The reference flows from a supply of its own that stays on through power-down, so the current
* out of VDD is karlin's alone.
vdd VDD 0 {vdd}
vref REFSUP 0 {vdd}
.param iref=2u
iref REFSUP IREF {iref}

* LOOP
* The transient starts from the closed loop's operating point at +35 uA, with no data.
xdut VDD 0 IREF TOUT_P TOUT_N CORP CORN 0 SLEEP karlin
vcorp TIN_P CORP 0
vcorn TIN_N CORN 0
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 17.5u

* SLEEP
* High for 1 ms between edges of {edge} each way: 10 ns, or 50 us ramps.
.param edge=10n
.param tstart=5u
.param tfall={tstart + edge + 1m}
vsleep SLEEP 0 PWL(0 0 {tstart} 0 {tstart + edge} {vdd} {tfall} {vdd} {tfall + edge} 0)

* The triggers regenerate within nanoseconds after microseconds of slow delay, and with the default
* truncation tolerance the time step collapsed there.
.options trtol=1

.control
save v(TOUT_P) v(TOUT_N) v(SLEEP) v(IREF) v(xdut.VINT) i(vdd) i(vref) i(vsleep) i(vcorp) i(vcorn)
* Nothing moves fast through power-down, so 100 ns is the largest step. The run ends 40 us after
* the falling edge of the 50 us ramps.
tran 100n 1120u 0 100n
let vout = v(TOUT_P) - v(TOUT_N)
let vint = v(xdut.VINT)
let sleep = v(SLEEP)
let viref = v(IREF)
let idd = -i(vdd)
let iref = -i(vref)
let isleep = -i(vsleep)
let icorp = i(vcorp)
let icorn = i(vcorn)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt vout vint sleep viref idd iref isleep icorp icorn
.endc
.end
