karlin loop: imbalance nulling from power-up with data and rail ripple

.include benches/tia.spice
.include build/stimuli/prbs7.inc
.include build/stimuli/rail.inc

* SUPPLY AND REFERENCE
xrail VDD rail
.param iref=2u
iref VDD IREF {iref}
.param range=0
brange RANGE 0 v={range}*v(VDD)

* LOOP
xdut VDD 0 IREF TOUT_P TOUT_N TIN_P TIN_N RANGE 0 karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia

* IMBALANCE AND DATA
* +35 uA differential from power-up, -35 uA from 21 pattern periods on. The data is scaled to
* +-400 mV at the TIA outputs whatever rt is: +-80 uA at 5 kOhm, +-40 uA at 10 kOhm.
iimb TIN_N TIN_P PWL(0 17.5u 213.36u 17.5u 213.368u -17.5u)
xdata PATTERN 0 data_prbs7
vpattern PATTERN 0 0
fdata TIN_N TIN_P vpattern {5k/rt}

.control
save v(TOUT_P) v(TOUT_N)
* Half a bit as the largest step: the data edges set their own steps, and a 10 ns cap only
* added points on the flat stretches between them.
tran 10n 335.28u 0 40n
let vout = v(TOUT_P) - v(TOUT_N)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout
.endc
.end
