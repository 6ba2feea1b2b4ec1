karlin bufstab: buffer loop gain as a follower, loop broken at INM

* BIAS
* The buffer and the pair take their currents from the core, whose bias block is not a
* subcircuit of its own once the core is extracted. VINT is held, and the inputs sit at vtcm.
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
vcm INCM 0 {vtcm}
xcore VDD 0 IREF INCM INCM VINT IBUF ISTEER core
vhold VINT 0 1.0

* FOLLOWER
* The test source sits in series between OUT and the INM gate. The gate draws no current, so
* -v(OUT)/v(INM) is the return ratio, and the DC loop stays closed.
vinp INP 0 1.0
xdut VDD 0 INP INM OUT IBUF buf
vloop OUT INM dc 0 ac 1

* STEERING PAIR LOAD
* The pair's outputs sit at the TIA inputs, so the gate sees its real bias and Miller load.
xsteer VDD 0 OUT CORP CORN ISTEER steer
vcorp CORP 0 {vtin}
vcorn CORN 0 {vtin}

.control
save v(OUT) v(INM) v(INP)
op
let verr_mv = 1000*(v(OUT) - v(INP))
print verr_mv

ac dec 40 1 1g
let tloop = -v(OUT)/v(INM)
let tre = real(tloop)
let tim = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loopgain.txt tre tim
.endc
.end
