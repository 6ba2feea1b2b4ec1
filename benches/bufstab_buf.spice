karlin bufstab on the buffer alone: follower loop gain, loop broken at INM, steering gate as load

* SUPPLY AND BIAS
* The bias block's 2 uA mirror output is stood in for by the bench reference, sunk from the
* buffer's PMOS diode.
vdd VDD 0 {vdd}
.param iref=2u
ibias IBIAS 0 {iref}

* FOLLOWER
* The test source sits in series between OUT and the INM gate. The gate draws no current, so
* -v(OUT)/v(INM) is the return ratio, and the DC loop stays closed.
vinp INP 0 1.0
xdut VDD 0 INP INM OUT IBIAS 0 VDD buf
vloop OUT INM dc 0 ac 1

* LOAD
* The steering pair's CTL input at balance is 76 fF, from an AC probe on the cells/steer.spice
* schematic at tt with both outputs held at vtin and CTL at its balance level of 1.03 V (75.9 fF
* at 100 kHz, 76.9 fF at 20 MHz). The 50 fF is the wire load that the top level puts on VCTL.
cctl OUT 0 76f
cwire OUT 0 50f

* INPUT LEVELS
* VINT stays within 0.6-1.4 V over the corners and the reference range: low at +35 uA of
* imbalance, high at -35 uA.
.control
save v(OUT) v(INM) v(INP)
set wr_singlescale
set wr_vecnames

alter vinp dc = 0.6
op
let verr_pos_mv = 1000*(v(OUT) - v(INP))
print verr_pos_mv
ac dec 40 1 1g
let tloop = -v(OUT)/v(INM)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_pos.txt tre tim

alter vinp dc = 1.0
op
let verr_bal_mv = 1000*(v(OUT) - v(INP))
print verr_bal_mv
ac dec 40 1 1g
let tloop = -v(OUT)/v(INM)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_bal.txt tre tim

alter vinp dc = 1.4
op
let verr_neg_mv = 1000*(v(OUT) - v(INP))
print verr_neg_mv
ac dec 40 1 1g
let tloop = -v(OUT)/v(INM)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loopgain_neg.txt tre tim
.endc
.end
