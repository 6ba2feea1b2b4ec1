karlin psrr: rail rejection to the buffer output, loop closed

.include cells/karlin.spice
.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 dc {vdd} ac 1
.param iref=2u
iref VDD IREF {iref}

* LOOP
* The imbalance is set to each end of the correction range in turn.
xdut VDD 0 IREF TOUT_P TOUT_N TIN_P TIN_N karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P dc 17.5u

.control
save v(xdut.VCTL)
set wr_singlescale
set wr_vecnames
op
ac dec 20 1k 10meg
let rejection = -vdb(xdut.VCTL)
meas ac rej100k_pos find rejection at=100k
meas ac rej1m_pos find rejection at=1meg
wrdata psrr_pos.txt rejection
set pos100k = "$&rej100k_pos"
set pos1m = "$&rej1m_pos"

alter iimb dc = -17.5u
op
ac dec 20 1k 10meg
let rejection = -vdb(xdut.VCTL)
meas ac rej100k_neg find rejection at=100k
meas ac rej1m_neg find rejection at=1meg
wrdata psrr_neg.txt rejection

* WORST OF THE TWO
let psrr100k_db = $pos100k
if rej100k_neg < psrr100k_db
  let psrr100k_db = rej100k_neg
end
let psrr1m_db = $pos1m
if rej1m_neg < psrr1m_db
  let psrr1m_db = rej1m_neg
end
print psrr100k_db psrr1m_db
.endc
.end
