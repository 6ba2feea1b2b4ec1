karlin linerate: integrator mean current under 1.25 Gb/s PRBS7, loop settled

.include benches/tia.spice
.include build/stimuli/prbs7_line.inc

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}

* LOOP
xdut VDD 0 IREF TOUT_P TOUT_N TIN_P TIN_N RANGE 0 karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P 17.5u

* DATA AND ITS MEAN
* Both reach the TIA inputs through current-controlled sources, so that later runs can invert
* the pattern or swap it for its mean with alter.
xdata 0 DATA data_line
vdata DATA 0 0
xmean 0 MEAN data_line_mean
vmean MEAN 0 0
fdata TIN_N TIN_P vdata 1
fmean TIN_N TIN_P vmean 0

* CAPACITANCE PROBE
icap 0 xdut.VINT dc 0 ac 1

.control
save v(xdut.VINT) v(TOUT_P) v(TOUT_N)
set wr_singlescale
set wr_vecnames

* PATTERN
tran 50p 2.532u
let vint = v(xdut.VINT)
let vout = v(TOUT_P) - v(TOUT_N)
wrdata linerate.txt vint vout

* INVERTED PATTERN
* Its linear response is the pattern's with the sign changed, so half the sum of the two runs
* is the part that does not follow the data's sign, which rectification of the edges gives.
alter fdata gain = -1
tran 50p 2.532u
let vint = v(xdut.VINT)
let vout = v(TOUT_P) - v(TOUT_N)
wrdata linerate_inverse.txt vint vout

* MEAN ALONE
alter fdata gain = 0
alter fmean gain = 1
tran 10n 2.532u
let vint = v(xdut.VINT)
let vout = v(TOUT_P) - v(TOUT_N)
wrdata linerate_mean.txt vint vout

* CAPACITANCE ON VINT
* At 10 MHz the loop returns under 0.1% of the probe current, so VINT's admittance is its capacitance.
ac lin 1 10meg 10meg
let yre = real(1 / v(xdut.VINT))
let yim = imag(1 / v(xdut.VINT))
wrdata linerate_cap.txt yre yim
.endc
.end
