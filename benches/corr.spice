karlin corr: steering range over the buffer's output range, VINT forced from 0 V to VDD - 0.3 V

.include benches/tia.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}

* CORE, BUFFER AND STEERING PAIR
xcore VDD 0 IREF INP INN VINT IBUF ISTEER RANGE 0 VCTL mode_hold mode_holdb mode_off mode_offb core
vint VINT 0 0
xbuf VDD 0 VINT VCTL VCTL IBUF mode_off mode_offb buf
xsteer VDD 0 VCTL CORP CORN ISTEER mode_hold mode_holdb mode_off mode_offb steer

* TIA
* Each zero-volt source reads the current that one steering output sinks from its TIA input.
vcorp TIN_P CORP 0
vcorn TIN_N CORN 0
xtia TIN_P TIN_N INP INN tia

.dc vint 0 {vdd-0.3} 5m

.control
save v(VINT) v(VCTL) v(CORP) v(CORN) i(vcorp) i(vcorn) v(xsteer.srcp) v(xsteer.srcn) v(xsteer.tail) v(xsteer.vrefs)
run

* CORRECTION CURRENT
* icorr is I(CORP) - I(CORN) with both currents sunk from the TIA inputs, which is the
* imbalance into TIN_P that the pair can null, so it falls as VCTL rises. ipos_ua is its
* largest value over the sweep and ineg_ua the magnitude of its lowest, both in uA.
let icorr = 1e6*(i(vcorp) - i(vcorn))
let iref_side = 1e6*i(vcorp)
let vds_ref = v(CORP) - v(xsteer.srcp)
let vds_ctl = v(CORN) - v(xsteer.srcn)
let vds_tail = v(xsteer.tail)
let gs = -deriv(icorr)/deriv(v(VCTL))
let ineg = -icorr
meas dc ipos_ua max icorr
meas dc ineg_ua max ineg
meas dc iref0_ua find iref_side at=0

* STACK AT PLUS AND MINUS 35 UA
meas dc vds_ref_pos_v find vds_ref when icorr=35
meas dc vds_ctl_pos_v find vds_ctl when icorr=35
meas dc vds_tail_pos_v find vds_tail when icorr=35
meas dc vds_ref_neg_v find vds_ref when icorr=-35
meas dc vds_ctl_neg_v find vds_ctl when icorr=-35
meas dc vds_tail_neg_v find vds_tail when icorr=-35
meas dc vctl_pos_v find v(VCTL) when icorr=35
meas dc vctl_neg_v find v(VCTL) when icorr=-35

* BALANCE
meas dc vrefs_v find v(xsteer.vrefs) when icorr=0
meas dc vtail_v find vds_tail when icorr=0
meas dc gs_us find gs when icorr=0

* OUTPUT CAPACITANCE AT BALANCE
* Each output in turn gets 1 V of AC through its zero-volt source, with its TIA input near AC
* ground, so the current is -j omega C. At 10 MHz the reference gate's filter holds that gate
* still, and the TIA's 100 Ohm is under 0.1% of the output's impedance.
meas dc vint_bal_v find v(VINT) when icorr=0
let vbal = vint_bal_v
set vbal = "$&vbal"
alter vint dc = $vbal

alter vcorp ac = 1
ac lin 1 10meg 10meg
let ccorp_ff = -1e15*imag(i(vcorp))/(2*pi*10e6)
print ccorp_ff

alter vcorp ac = 0
alter vcorn ac = 1
ac lin 1 10meg 10meg
let ccorn_ff = -1e15*imag(i(vcorn))/(2*pi*10e6)
print ccorn_ff
.endc
.end
