karlin ugf: integrator unity-gain frequency, DC gain and input filter corner

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {iref}
.param range=0 range_open=0

* RANGE PIN
* With range_open = 1 the pin is left unconnected, so the core's own pull-down sets the range.
* signoff looks for {range_open} in braces and .if takes none, so the test reads a copy of it.
.param pin_open={range_open}
.if (pin_open == 0)
vrange RANGE 0 {range*vdd}
.endif
vsteer VDD ISTEER 0

* INPUTS
* Differential drive at vtcm through the TIA's 50 Ohm outputs.
vcm cm 0 {vtcm}
vid id 0 dc 0 ac 1
ep sp cm id 0 0.5
en sn cm id 0 -0.5
rsp sp INP 50
rsn sn INN 50

* DEVICE UNDER TEST
xdut VDD 0 IREF INP INN VINT IBUF ISTEER RANGE 0 vload mode_hold mode_holdb mode_off mode_offb core
xload VDD 0 VINT vload vload IBUF mode_off mode_offb buf

* SOURCE-NODE PROBES
* Off in the main run. Each in turn drives its source node alone, and the node's capacitance is
* the imaginary part of its admittance over omega. This is taken at 10 MHz, above the input filter,
* where C_F grounds the pair's gates. At 1 MHz Cgs still sees part of the filter and the figure
* reads about 40% low; from 3 MHz to 100 MHz it stays within 3%.
isa 0 xdut.sa dc 0 ac 0
isb 0 xdut.sb dc 0 ac 0

* OPERATING POINT
* VINT is held at 1.0 V through 10^16 H, a short at DC and 63 TOhm at 1 mHz against the integrator's
* few GOhm, to find the input that nulls the integrator, which then rests at 1.0 V. Opening a
* resistor there instead left the operating point to the OTA's own output resistance, which failed
* to converge at ff_hot with RANGE high and fell back to a wrong state.
vhold hold 0 1.0
lhold hold VINT 1e16

.control
save v(VINT) v(xdut.inpf) v(xdut.innf) i(vhold) v(xdut.sa) v(xdut.sb)
dc vid -20m 20m 0.1m
meas dc vnull when i(vhold)=0
alter vid dc = vnull
op
let vint_op = v(VINT)
print vint_op
ac dec 20 1m 100meg
let gain = vdb(VINT)
let filter = db(v(xdut.inpf) - v(xdut.innf))
meas ac ugf_hz when gain=0
meas ac a0_db find gain at=1m
meas ac filter_hz when filter=-3.0103
let ugf_khz = ugf_hz / 1e3
let filter_khz = filter_hz / 1e3
print ugf_khz a0_db filter_khz

* TRANSFER FOR THE MODEL BENCH
let hre = real(v(VINT))
let him = imag(v(VINT))
set wr_singlescale
set wr_vecnames
wrdata ugf_ac.txt hre him

* SOURCE-NODE CAPACITANCE
alter @vid[acmag] = 0
alter @isa[acmag] = 1
ac lin 1 10meg 10meg
let csa_ff = 1e15 * imag(1 / v(xdut.sa)) / (2 * pi * 1e7)
print csa_ff
alter @isa[acmag] = 0
alter @isb[acmag] = 1
ac lin 1 10meg 10meg
let csb_ff = 1e15 * imag(1 / v(xdut.sb)) / (2 * pi * 1e7)
print csb_ff
.endc
.end
