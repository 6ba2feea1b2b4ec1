karlin rangestep: TIA output disturbance when RANGE is toggled in the settled loop

.include cells/karlin.spice
.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}

* LOOP
* The transient starts from the closed loop's operating point at +35 uA, with no data.
xdut VDD 0 IREF TOUT_P TOUT_N TIN_P TIN_N RANGE karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 17.5u

* RANGE TOGGLES
* Up and down with 10 ns edges at 5 us and 45 us, then with 1 us edges at 85 us and 125 us.
vrange RANGE 0 PWL(0 0 5u 0 5.01u {vdd} 45u {vdd} 45.01u 0 85u 0 86u {vdd} 125u {vdd} 126u 0)

.control
save v(TOUT_P) v(TOUT_N) v(xdut.VINT)
* The 100 ns maximum step only matters between the toggles, where nothing moves fast.
tran 20n 165u 0 100n
let vout = v(TOUT_P) - v(TOUT_N)
let vint = v(xdut.VINT)
set wr_singlescale
set wr_vecnames
wrdata rangestep.txt vout vint
.endc
.end
