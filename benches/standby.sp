tocml_buf_1, tocml_tie_1, tocml_carry2_1, tocml_dlat_1, tocml_and2_1, tocml_xor2_1, tocml_mux2_1, tocml_term_1 with its tocml_drv_1, tocml_cmos2cml_1, tocml_cml2cmos_1 and tocml_bias_1 in standby, 128 unit tails on VBN, entered by PDN falling
* the circuit starts active and PDN falls at {fall}, never from an operating point in standby, where a
* floating VBN would settle near 0 V. each figure is the mean over the last {window} of the run, and
* drift_pct is the largest change of a current from the window before it. the transient steps at most
* 20 ns. against 5 ns (signoff sim at commit c493baf, both corners and both temperatures) no figure at
* 125 C moved by more than 0.006 %. at 25 C the currents are under 3 nA and still drift by up to 20 %
* from one window to the next, and none moved by more than 0.35 %.

.param vdd=1.2
.param drive=0.25
.param fall=200n
.param window=1u
.param stop=6u
.csparam fall={fall}
.csparam window={window}
.csparam stop={stop}
* trapezoidal integration rings on the nanoampere currents after the milliampere step, so use gear
.option method=gear
* Newton's first attempt at the bias cell's operating point never converges and costs 100 iterations,
* so every operating point starts with gmin stepping
.option noopiter

vground VSS 0 0
vpdn PDN 0 pwl(0 {vdd} {fall} {vdd} {fall + 1n} 0)

* a supply source for each cell
vbias_supply bias_vdd 0 {vdd}
xbias VBN PDN bias_vdd VSS tocml_bias_1

vbuf_supply buf_vdd 0 {vdd}
va a 0 {vdd}
vb an 0 {vdd - drive}
xbuf a an y yn VBN PDN buf_vdd VSS tocml_buf_1

vtie_supply tie_vdd 0 {vdd}
xtie tie_y tie_yn VBN PDN tie_vdd VSS tocml_tie_1

* every carry input at 1, so that both tails conduct until PDN falls
vcarry_supply carry_vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 {vdd - drive}
xcarry high low high low high low high low w wn v vn VBN PDN carry_vdd VSS tocml_carry2_1

* the latch transparent with D at 1, so that its tail conducts until PDN falls
vdlat_supply dlat_vdd 0 {vdd}
xdlat high low high low q qn VBN PDN dlat_vdd VSS tocml_dlat_1

* the gates with every input at 1
vand2_supply and2_vdd 0 {vdd}
xand2 high low high low and2_y and2_yn VBN PDN and2_vdd VSS tocml_and2_1
vxor2_supply xor2_vdd 0 {vdd}
xxor2 high low high low xor2_y xor2_yn VBN PDN xor2_vdd VSS tocml_xor2_1
vmux2_supply mux2_vdd 0 {vdd}
xmux2 high low high low high low mux2_y mux2_yn VBN PDN mux2_vdd VSS tocml_mux2_1

* the termination at the end of a driver's pair, each on its own supply. the driver has no load of its
* own, so its tail's current is drawn from the termination's supply
vdrv_supply drv_vdd 0 {vdd}
xdrv high low line line_n VBN PDN drv_vdd VSS tocml_drv_1
vterm_supply term_vdd 0 {vdd}
xterm line line_n VBN PDN term_vdd VSS tocml_term_1

* the converters with their inputs at 1, the CMOS input at vdd
vcmos2cml_supply cmos2cml_vdd 0 {vdd}
xcmos2cml high cmos2cml_y cmos2cml_yn VBN PDN cmos2cml_vdd VSS tocml_cmos2cml_1
vcml2cmos_supply cml2cmos_vdd 0 {vdd}
xcml2cmos high low cml2cmos_y VBN PDN cml2cmos_vdd VSS tocml_cml2cmos_1

* the largest stated load, drains 0.4 V under VDD
vtails_supply drain 0 {vdd - 0.4}
xtails drain VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=128

.control
tran 2n $&stop 0 20n
let late = stop - window
let early = stop - 2 * window

meas tran bias_late avg i(vbias_supply) from=$&late to=$&stop
meas tran buf_late avg i(vbuf_supply) from=$&late to=$&stop
meas tran tie_late avg i(vtie_supply) from=$&late to=$&stop
meas tran carry_late avg i(vcarry_supply) from=$&late to=$&stop
meas tran dlat_late avg i(vdlat_supply) from=$&late to=$&stop
meas tran and2_late avg i(vand2_supply) from=$&late to=$&stop
meas tran xor2_late avg i(vxor2_supply) from=$&late to=$&stop
meas tran mux2_late avg i(vmux2_supply) from=$&late to=$&stop
meas tran term_late avg i(vterm_supply) from=$&late to=$&stop
meas tran cmos2cml_late avg i(vcmos2cml_supply) from=$&late to=$&stop
meas tran cml2cmos_late avg i(vcml2cmos_supply) from=$&late to=$&stop
meas tran tails_late avg i(vtails_supply) from=$&late to=$&stop
meas tran vbn_late avg v(VBN) from=$&late to=$&stop
meas tran bias_early avg i(vbias_supply) from=$&early to=$&late
meas tran buf_early avg i(vbuf_supply) from=$&early to=$&late
meas tran tie_early avg i(vtie_supply) from=$&early to=$&late
meas tran carry_early avg i(vcarry_supply) from=$&early to=$&late
meas tran dlat_early avg i(vdlat_supply) from=$&early to=$&late
meas tran and2_early avg i(vand2_supply) from=$&early to=$&late
meas tran xor2_early avg i(vxor2_supply) from=$&early to=$&late
meas tran mux2_early avg i(vmux2_supply) from=$&early to=$&late
meas tran term_early avg i(vterm_supply) from=$&early to=$&late
meas tran cmos2cml_early avg i(vcmos2cml_supply) from=$&early to=$&late
meas tran cml2cmos_early avg i(vcml2cmos_supply) from=$&early to=$&late
meas tran tails_early avg i(vtails_supply) from=$&early to=$&late

* sources report the current that flows into their positive node
let bias_na = -1e9 * bias_late
let buf_na = -1e9 * buf_late
let tie_na = -1e9 * tie_late
let carry2_na = -1e9 * carry_late
let dlat_na = -1e9 * dlat_late
let and2_na = -1e9 * and2_late
let xor2_na = -1e9 * xor2_late
let mux2_na = -1e9 * mux2_late
let term_na = -1e9 * term_late
let cmos2cml_na = -1e9 * cmos2cml_late
let cml2cmos_na = -1e9 * cml2cmos_late
let bias_tails_ua = -1e6 * tails_late
let vbn_mv = 1000 * vbn_late

* compose would read a list of negative values as one difference, so each element is set by index
let late_a = vector(12)
let early_a = vector(12)
let late_a[0] = bias_late
let late_a[1] = buf_late
let late_a[2] = tie_late
let late_a[3] = carry_late
let late_a[4] = tails_late
let late_a[5] = dlat_late
let early_a[0] = bias_early
let early_a[1] = buf_early
let early_a[2] = tie_early
let early_a[3] = carry_early
let early_a[4] = tails_early
let early_a[5] = dlat_early
let late_a[6] = and2_late
let late_a[7] = xor2_late
let late_a[8] = mux2_late
let early_a[6] = and2_early
let early_a[7] = xor2_early
let early_a[8] = mux2_early
let late_a[9] = term_late
let late_a[10] = cmos2cml_late
let late_a[11] = cml2cmos_late
let early_a[9] = term_early
let early_a[10] = cmos2cml_early
let early_a[11] = cml2cmos_early
let drift_pct = 100 * vecmax(abs(late_a - early_a) / abs(late_a))
print drift_pct
print buf_na tie_na carry2_na dlat_na and2_na xor2_na mux2_na bias_na bias_tails_ua vbn_mv
print term_na cmos2cml_na cml2cmos_na
.endc
.end
