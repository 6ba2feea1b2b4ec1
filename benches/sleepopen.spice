karlin sleepopen: the loop with SLEEP left open

.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}

* LOOP
* SLEEP is left unconnected, so only karlin's own pull-down holds it. The transient starts from
* the closed loop's operating point at +35 uA, with no data.
xdut VDD 0 IREF TOUT_P TOUT_N TIN_P TIN_N 0 SLEEP karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 17.5u

* The operating point failed at ff_cold with the pin free from the first iteration. The nodeset only
* starts the pin at VSS and is released before the solution is final.
.nodeset v(SLEEP)=0

.control
save v(TOUT_P) v(TOUT_N) v(SLEEP) v(xdut.VINT)
tran 100n 20u 0 100n
let vout = v(TOUT_P) - v(TOUT_N)
meas tran vout_mean avg vout from=10u to=20u
meas tran sleep_pin avg v(SLEEP) from=10u to=20u
meas tran vint_end find v(xdut.VINT) at=20u
let resid_open_mv = 1e3 * abs(vout_mean)
let sleep_pin_mv = 1e3 * sleep_pin
print resid_open_mv sleep_pin_mv vint_end
.endc
.end
