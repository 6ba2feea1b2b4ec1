karlin noise: differential noise current of the correction outputs into AC-grounded TIA inputs

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0
vrange RANGE 0 {range*vdd}

* BIAS
* The buffer and the pair take their currents from the core, with VINT held and the inputs at vtcm.
* vhold is noiseless, so the integrator's own noise is left out. With the loop closed through the
* bench TIA at tt it adds about 1.5 pA/rtHz at 1 MHz, far above the loop corner, but about
* 23 pA/rtHz at 100 kHz, so the in100k figures are lower bounds.
vcm INCM 0 {vtcm}
xcore VDD 0 IREF INCM INCM VINT IBUF ISTEER RANGE 0 VCTL mode_hold mode_holdb mode_off mode_offb core
vhold VINT 0 dc 1.0 ac 1

* FOLLOWER AND STEERING PAIR
xbuf VDD 0 VINT VCTL VCTL IBUF mode_off mode_offb buf
xsteer VDD 0 VCTL CORP CORN ISTEER mode_hold mode_holdb mode_off mode_offb steer
cwctl VCTL 0 50f

* TIA INPUTS
* Both outputs sink from one source at vtin, which grounds them for AC. bdiff is noiseless and
* turns the differential current into a voltage at 1 V/A.
vtin TIN 0 {vtin}
vcorp TIN CORP 0
vcorn TIN CORN 0
bdiff ndiff 0 v=i(vcorp)-i(vcorn)

* KLU has no noise analysis, so the deck asks for Sparse over whatever the options chose.
.options sparse

.control
save v(VINT) i(vcorp) i(vcorn)

* BALANCE AND +35 UA
dc vhold 0.3 2.0 2m
let icorr = 1e6*(i(vcorp) - i(vcorn))
meas dc vint_bal_v find v(VINT) when icorr=0
meas dc vint_pos_v find v(VINT) when icorr=35
let vbal = vint_bal_v
let vpos = vint_pos_v
set vbal = "$&vbal"
set vpos = "$&vpos"

* SPECTRA
* The sweep's save list would leave .noise with nothing to write, so it is cleared first. Each
* noise run makes two plots, the spectrum and then the totals, so the spectra are noise1 and noise3.
delete all
set wr_singlescale
set wr_vecnames

alter vhold dc = $vbal
noise v(ndiff) vhold dec 20 1k 1g
setplot noise1
wrdata noise_bal.txt onoise_spectrum

alter vhold dc = $vpos
noise v(ndiff) vhold dec 20 1k 1g
setplot noise3
wrdata noise_pos.txt onoise_spectrum
.endc
.end
