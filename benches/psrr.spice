karlin psrr: rail rejection to the buffer output, rail coupling into the correction current and the correction outputs' capacitance, loop closed

.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 dc {vdd} ac 1
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}

* LOOP
* The zero-volt sources read the current that each correction output sinks from its TIA input.
xdut VDD 0 IREF TOUT_P TOUT_N CORP CORN RANGE 0 karlin
vcorp TIN_P CORP 0
vcorn TIN_N CORN 0
bdiff ndiff 0 v=i(vcorp)-i(vcorn)
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 0

.options sparse

.control
save v(xdut.VCTL) i(vcorp) i(vcorn)
set wr_singlescale
set wr_vecnames

* THREE STATES
* Balance, then each end of the correction range. The differential correction current per volt of
* ripple is what the TIA sees of the rail; the loop takes part of it back below its corner. Each
* figure is copied to a variable, because the next analysis starts a new plot.
alter iimb dc = 0
op
ac dec 20 1k 10meg
let rejection = -vdb(xdut.VCTL)
let coupling = 1e9*mag(i(vcorp) - i(vcorn))
meas ac rej100k_bal find rejection at=100k
meas ac rej1m_bal find rejection at=1meg
meas ac coup100k_bal find coupling at=100k
meas ac coup1m_bal find coupling at=1meg
wrdata psrr_bal.txt rejection coupling
set rej100k_bal = "$&rej100k_bal"
set rej1m_bal = "$&rej1m_bal"
set coup100k_bal = "$&coup100k_bal"
set coup1m_bal = "$&coup1m_bal"

alter iimb dc = 17.5u
op
ac dec 20 1k 10meg
let rejection = -vdb(xdut.VCTL)
let coupling = 1e9*mag(i(vcorp) - i(vcorn))
meas ac rej100k_pos find rejection at=100k
meas ac rej1m_pos find rejection at=1meg
meas ac coup100k_pos find coupling at=100k
meas ac coup1m_pos find coupling at=1meg
wrdata psrr_pos.txt rejection coupling
set rej100k_pos = "$&rej100k_pos"
set rej1m_pos = "$&rej1m_pos"
set coup100k_pos = "$&coup100k_pos"
set coup1m_pos = "$&coup1m_pos"

alter iimb dc = -17.5u
op
ac dec 20 1k 10meg
let rejection = -vdb(xdut.VCTL)
let coupling = 1e9*mag(i(vcorp) - i(vcorn))
meas ac rej100k_neg find rejection at=100k
meas ac rej1m_neg find rejection at=1meg
meas ac coup100k_neg find coupling at=100k
meas ac coup1m_neg find coupling at=1meg
wrdata psrr_neg.txt rejection coupling
set rej100k_neg = "$&rej100k_neg"
set rej1m_neg = "$&rej1m_neg"
set coup100k_neg = "$&coup100k_neg"
set coup1m_neg = "$&coup1m_neg"

* OUTPUT CAPACITANCE AT BALANCE
* Each correction output in turn gets 1 V of AC through its zero-volt source, with the rail quiet.
* At 10 MHz the loop gain is about -70 dB and the TIA's 100 Ohm is under 0.1% of the output's
* impedance, so the current is -j omega C of the output with its routing to the pin.
alter iimb dc = 0
alter vdd ac = 0
alter vcorp ac = 1
op
ac lin 1 10meg 10meg
let ccorp_ff = -1e15*imag(i(vcorp))/(2*pi*10e6)
set ccorp = "$&ccorp_ff"
alter vcorp ac = 0
alter vcorn ac = 1
ac lin 1 10meg 10meg
let ccorn_ff = -1e15*imag(i(vcorn))/(2*pi*10e6)
set ccorn = "$&ccorn_ff"

* CLOSED-LOOP NOISE AT BALANCE
* The differential correction current's noise at 1 V/A on ndiff, with the integrator and the
* macro's wiring in the loop, which the noise bench leaves out by holding VINT. KLU has no noise
* analysis, so the deck asks for Sparse, and the save list is cleared because it would leave .noise
* with nothing to write. The spectrum is the plot before the totals, and ten points a decade from
* 10 kHz put 100 kHz and 1 MHz at indices 10 and 20.
alter vcorn ac = 0
delete all
noise v(ndiff) vdd dec 10 10k 10meg
setplot previous
let inoise100k_pa = 1e12*onoise_spectrum[10]
let inoise1m_pa = 1e12*onoise_spectrum[20]

* WORST OF THE THREE
let psrr100k_bal_db = $rej100k_bal
let psrr1m_bal_db = $rej1m_bal
compose rej100k values $rej100k_bal $rej100k_pos $rej100k_neg
compose rej1m values $rej1m_bal $rej1m_pos $rej1m_neg
compose coup100k values $coup100k_bal $coup100k_pos $coup100k_neg
compose coup1m values $coup1m_bal $coup1m_pos $coup1m_neg
let psrr100k_db = vecmin(rej100k)
let psrr1m_db = vecmin(rej1m)
let icoup100k_na = vecmax(coup100k)
let icoup1m_na = vecmax(coup1m)
let ccorp_ff = $ccorp
let ccorn_ff = $ccorn
print psrr100k_db psrr1m_db psrr100k_bal_db psrr1m_bal_db icoup100k_na icoup1m_na ccorp_ff ccorn_ff inoise100k_pa inoise1m_pa
.endc
.end
