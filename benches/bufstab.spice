karlin bufstab: buffer loop gain as a follower, loop broken at INM, at the VINT levels of balance and +-35 uA

* BIAS
* The buffer and the pair take their currents from the core, whose bias block is not a
* subcircuit of its own once the core is extracted. VINT is held, and the inputs sit at vtcm.
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}
vcm INCM 0 {vtcm}
xcore VDD 0 IREF INCM INCM VINT IBUF ISTEER RANGE 0 OUT mode_hold mode_holdb mode_off mode_offb core
vhold VINT 0 1.0

* FOLLOWER
* The test source sits in series between OUT and the INM gate. The gate draws no current, so
* -v(OUT)/v(INM) is the return ratio, and the DC loop stays closed.
vinp INP 0 1.0
xdut VDD 0 INP INM OUT IBUF mode_off mode_offb buf
vloop OUT INM dc 0 ac 1

* STEERING PAIR LOAD
* The pair's outputs sit at the TIA inputs, so the gate sees its real bias and Miller load, and
* the difference of their currents tells which input level holds which correction. Each
* source's current flows from the TIA side into the pair, so a sunk current reads negative.
xsteer VDD 0 OUT CORP CORN ISTEER mode_hold mode_holdb mode_off mode_offb steer
vcorp CORP 0 {vtin}
vcorn CORN 0 {vtin}

.control
save v(OUT) v(INM) v(INP) i(vcorp) i(vcorn)
set wr_singlescale
set wr_vecnames

* INPUT LEVELS
* The loop holds VINT where the pair's correction equals the imbalance, so the follower is
* checked at balance and at both ends of the correction range. The NMOS input pair nears
* cut-off at the lowest of these levels.
dc vinp 0.3 2.0 2m
let icorr = 1e6*(i(vcorn) - i(vcorp))
meas dc vin_pos_v find v(INP) when icorr=35
meas dc vin_bal_v find v(INP) when icorr=0
meas dc vin_neg_v find v(INP) when icorr=-35
let vpos = vin_pos_v
let vbal = vin_bal_v
let vneg = vin_neg_v
set vpos = "$&vpos"
set vbal = "$&vbal"
set vneg = "$&vneg"

alter vinp dc = $vbal
op
let verr_mv = 1000*(v(OUT) - v(INP))
print verr_mv
ac dec 40 1 1g
let tloop = -v(OUT)/v(INM)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_bal.txt tre tim

alter vinp dc = $vpos
ac dec 40 1 1g
let tloop = -v(OUT)/v(INM)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_pos.txt tre tim

alter vinp dc = $vneg
ac dec 40 1 1g
let tloop = -v(OUT)/v(INM)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_neg.txt tre tim
.endc
.end
