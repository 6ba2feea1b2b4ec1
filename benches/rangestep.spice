karlin rangestep: TIA output disturbance when RANGE is toggled in the settled loop

.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}

* LOOP
* The transient starts from the closed loop's operating point at +35 uA, with no data.
xdut VDD 0 IREF TOUT_P TOUT_N TIN_P TIN_N RANGE 0 karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 17.5u

* RANGE TOGGLES
* Up and down with 10 ns edges at 5 us and 45 us, with 1 us edges at 85 us and 125 us, and with
* 50 us ramps from 165 us and 255 us, which the inverters must square up.
vrange RANGE 0 PWL(0 0 5u 0 5.01u {vdd} 45u {vdd} 45.01u 0 85u 0 86u {vdd} 125u {vdd} 126u 0
+ 165u 0 215u {vdd} 255u {vdd} 305u 0)

* The RANGE inverters regenerate within nanoseconds after a 50 ns step, and with the default
* truncation tolerance the time step collapsed there at some corners. trtol=1 keeps the steps short
* enough to follow them, for about 30% more points.
.options trtol=1

.control
save v(TOUT_P) v(TOUT_N) v(xdut.VINT)
* The 50 ns maximum step only matters between the toggles, where nothing moves fast.
tran 20n 345u 0 50n
let vout = v(TOUT_P) - v(TOUT_N)
let vint = v(xdut.VINT)
set wr_singlescale
set wr_vecnames
wrdata rangestep.txt vout vint
.endc
.end
