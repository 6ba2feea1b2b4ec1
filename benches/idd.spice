karlin idd: idle supply current with the steering tail

.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 PWL(0 0 2u {vdd})
vss VSS 0 0
.param iref=2u
iref VDD IREF {iref}
.param range=0
brange RANGE 0 v={range}*v(VDD)

* LOOP
xdut VDD VSS IREF TOUT_P TOUT_N TIN_P TIN_N RANGE 0 karlin
xtia TIN_P TIN_N TOUT_P TOUT_N tia

.control
save i(vss) v(xdut.VINT)
tran 100n 100u
meas tran idd avg i(vss) from=80u to=100u
meas tran vint_end find v(xdut.VINT) at=100u
let idd_ua = idd * 1e6
print idd_ua vint_end
.endc
.end
