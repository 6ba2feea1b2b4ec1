karlin sleepstart: cold start with SLEEP high through the supply ramp and released 50 us after it

.include benches/tia.spice

* SUPPLY AND REFERENCE
* The reference has a supply of its own, ramped with VDD.
vdd VDD 0 PWL(0 0 2u {vdd})
vref REFSUP 0 PWL(0 0 2u {vdd})
.param iref=2u
iref REFSUP IREF {iref}

* LOOP
* +35 uA of imbalance from power-up, with no data.
xdut VDD 0 IREF TOUT_P TOUT_N TIN_P TIN_N 0 SLEEP karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 17.5u

* SLEEP
* At VDD through the ramp, released with a 10 ns edge 50 us after it.
vsleep SLEEP 0 PWL(0 0 2u {vdd} 52u {vdd} 52.01u 0)

.options trtol=1

.control
save v(TOUT_P) v(TOUT_N) v(SLEEP)
* The run ends 200 us after the release and a little more, so that a start as slow as the row's
* limit still shows its settled level.
tran 100n 270u 0 100n
let vout = v(TOUT_P) - v(TOUT_N)
let sleep = v(SLEEP)
set wr_singlescale
set wr_vecnames
wrdata sleepstart.txt vout sleep
.endc
.end
