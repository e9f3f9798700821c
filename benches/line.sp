tocml_drv_1 into 500 um of Metal3 line pair, tocml_term_1 and a tocml_buf_1 at the far end: swing and delay
* the driver's inputs sit at vdd - 0.25 V and vdd, and move in opposite senses by straight ramps of
* 50 ps end to end. swing_mv is the least single-ended swing of the two far-end nets from operating
* points in both states. delay_ps is the slowest of both far-end nets on both edges of A, each net
* timed at the midpoint of its own settled levels (A at vdd - 0.125 V). each crossing must fall
* within its own half of the run, so a net that is stuck or moves the wrong way voids the run.
* each line is twenty pi sections with all of its capacitance to ground. the values per micrometre
* are the larger of two sources for Metal3 at its least width of 0.2 um. setRC.tcl of the flow's
* ihp-sg13g2 platform gives 1.543 Ohm/um and 0.183 fF/um from its correlation runs, and the kit's
* sg13g2_tech.lef gives 0.515 Ohm/um (RPERSQ 0.103) and 0.092 fF/um (CPERSQDIST 1.2e-5 pF/um2 and
* EDGECAPACITANCE 4.48e-5 pF/um on each edge). both of the larger values are setRC.tcl's, taken
* because more of each slows the line, and more resistance also lowers the driver's drains. they
* are fixed, and do not follow the corner or the temperature.
* the transient steps at most 10 ps. against steps of 1 ps (signoff sim at commit c493baf, both corners
* and all three temperatures) delay_ps moved by at most 0.06 ps.

.param vdd=1.2
.param drive=0.25
.param length=500
.param ohm_per_um=1.543
.param ff_per_um=0.183
.param ramp=50p
.param edge_up=300p
.param edge_down=3.3n
.param stop=6.3n
* with_delay=0 leaves the transient out, for a run that needs only the levels
.param with_delay=1
* Newton's first attempt at the bias cell's operating point never converges and costs 100 iterations,
* so every operating point starts with gmin stepping
.option noopiter
.csparam edge_up={edge_up}
.csparam edge_down={edge_down}
.csparam stop={stop}
.csparam with_delay={with_delay}
.csparam line_ohm={length * ohm_per_um}
.csparam line_ff={length * ff_per_um}

vsupply VDD 0 {vdd}
vground VSS 0 0
* the bias cell sets VBN, with PDN held high
xbias VBN VDD VDD VSS tocml_bias_1

* state 0 drives A low, state 1 drives it high
vstate state 0 dc 0 pwl(0 0 {edge_up} 0 {edge_up + ramp} 1 {edge_down} 1 {edge_down + ramp} 0)
ba a 0 v = v(VDD) - {drive} * (1 - v(state))
bb an 0 v = v(VDD) - {drive} * v(state)

* the meter carries the driver's whole tail current
vtail tail 0 0
xdrv a an y yn VBN VDD VDD tail tocml_drv_1

xline_y y y_far line
xline_yn yn yn_far line
xterm y_far yn_far VBN VDD VDD VSS tocml_term_1
xbuf y_far yn_far z zn VBN VDD VDD VSS tocml_buf_1
cz z 0 10f
czn zn 0 10f

.subckt line near far
xs1 near n1 section
xs2 n1 n2 section
xs3 n2 n3 section
xs4 n3 n4 section
xs5 n4 n5 section
xs6 n5 n6 section
xs7 n6 n7 section
xs8 n7 n8 section
xs9 n8 n9 section
xs10 n9 n10 section
xs11 n10 n11 section
xs12 n11 n12 section
xs13 n12 n13 section
xs14 n13 n14 section
xs15 n14 n15 section
xs16 n15 n16 section
xs17 n16 n17 section
xs18 n17 n18 section
xs19 n18 n19 section
xs20 n19 far section
.ends

.subckt section near far
rs near far {ohm_per_um * length / 20}
cnear near 0 {ff_per_um * 1e-15 * length / 40}
cfar far 0 {ff_per_um * 1e-15 * length / 40}
.ends

.control
dc vstate 0 1 1
let y_mv = 1000 * (v(y_far)[1] - v(y_far)[0])
let yn_mv = 1000 * (v(yn_far)[0] - v(yn_far)[1])
let swing_mv = y_mv
if yn_mv < swing_mv
  let swing_mv = yn_mv
end
let high_mv = 1000 * (v(VDD)[1] - v(y_far)[1])
if 1000 * (v(VDD)[0] - v(yn_far)[0]) > high_mv
  let high_mv = 1000 * (v(VDD)[0] - v(yn_far)[0])
end
let tail_ua = 1e6 * i(vtail)[1]
print y_mv yn_mv high_mv tail_ua
print line_ohm line_ff
print swing_mv

if with_delay
  tran 1p $&stop 0 10p
  let before_up = edge_up - 1e-12
  let before_down = edge_down - 1e-12
  meas tran a_low find v(a) at=$&before_up
  meas tran a_high find v(a) at=$&before_down
  meas tran y_low find v(y_far) at=$&before_up
  meas tran y_high find v(y_far) at=$&before_down
  meas tran yn_high find v(yn_far) at=$&before_up
  meas tran yn_low find v(yn_far) at=$&before_down
  let a_mid = (a_low + a_high) / 2
  let y_mid = (y_low + y_high) / 2
  let yn_mid = (yn_low + yn_high) / 2

  * a rising A raises Y and lowers Y_N, a falling one the opposite
  meas tran a_up when v(a)=$&a_mid rise=1 from=$&edge_up to=$&edge_down
  meas tran y_up when v(y_far)=$&y_mid rise=1 from=$&edge_up to=$&edge_down
  meas tran yn_down when v(yn_far)=$&yn_mid fall=1 from=$&edge_up to=$&edge_down
  meas tran a_down when v(a)=$&a_mid fall=1 from=$&edge_down to=$&stop
  meas tran y_down when v(y_far)=$&y_mid fall=1 from=$&edge_down to=$&stop
  meas tran yn_up when v(yn_far)=$&yn_mid rise=1 from=$&edge_down to=$&stop
  let y_rise = y_up - a_up
  let yn_fall = yn_down - a_up
  let y_fall = y_down - a_down
  let yn_rise = yn_up - a_down
  compose edges values $&y_rise $&yn_fall $&y_fall $&yn_rise
  let edges_ps = 1e12 * edges
  let delay_ps = 1e12 * vecmax(edges)
  print edges_ps
  print delay_ps
end
.endc
.end
