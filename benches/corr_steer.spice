karlin corr_steer: steering pair alone, control swept over the buffer's output swing into the bench TIA

.include benches/tia.spice

* SUPPLY AND REFERENCE
* The bias block sinks the pair's reference current from IBIAS, a PMOS diode's drain.
vdd VDD 0 {vdd}
.param iref=2u
iibias IBIAS 0 {iref}

* CONTROL
* The buffer follower's closed-loop output resistance, from an AC run of its schematic at tt with
* the input held at 0.6-2.0 V, is 0.23-0.38 Ohm at DC. The largest is taken.
vctl VSRC 0 0
rbuf VSRC CTL 0.38

xsteer VDD 0 CTL OUTP OUTN IBIAS 0 VDD 0 VDD steer

* TIA
* Each zero-volt source reads the current that one steering output sinks from its TIA input.
vcorp TIN_P OUTP 0
vcorn TIN_N OUTN 0
xtia TIN_P TIN_N TOUT_P TOUT_N tia

.dc vctl 0 {vdd-0.3} 5m

.control
save v(CTL) v(OUTP) v(OUTN) i(vcorp) i(vcorn) v(xsteer.srcp) v(xsteer.srcn) v(xsteer.tail)
run

* CORRECTION CURRENT
* icorr is I(OUTP) - I(OUTN), both sunk from the TIA inputs, so it falls as CTL rises. ipos_ua
* is its largest value over the sweep and ineg_ua the magnitude of its lowest, both in uA.
let icorr = 1e6*(i(vcorp) - i(vcorn))
let iref_side = 1e6*i(vcorp)
let vds_ref = v(OUTP) - v(xsteer.srcp)
let vds_ctl = v(OUTN) - v(xsteer.srcn)
let vds_tail = v(xsteer.tail)
let gs = -deriv(icorr)/deriv(v(CTL))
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

* BALANCE
meas dc vctl_bal_v find v(CTL) when icorr=0
meas dc vtail_v find vds_tail when icorr=0
meas dc gs_us find gs when icorr=0
.endc
.end
