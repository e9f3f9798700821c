tocml_buf_1 and tocml_carry2_1 delay, worst single-ended edge of each, 10 fF on each output
* input slew: A and A_N are straight ramps between vdd - 0.25 V and vdd, in opposite senses,
* that take 30 ps from 20 to 80 % of the swing (50 ps end to end).
* thresholds: every net is timed single-ended at its own 50 % point, the midpoint of its settled
* levels in this run (vdd - 0.125 V on the inputs), never at the crossing of a net and its
* complement. buf_ps is the greatest of A to Y and A to Y_N on both input edges, and carry2_ps the
* greatest over every arc of the carry cell that a copy below passes, on both input edges.
* the transient steps at most 2 ps. against 0.2 ps (signoff sim at commit c493baf, both corners) no
* edge of either cell moved by more than 0.024 ps.

.param vdd=1.2
.param drive=0.25
.param ramp=50p
.param edge_up=300p
.param edge_down=800p
.param stop=1.3n
.csparam edge_up={edge_up}
.csparam edge_down={edge_down}
.csparam stop={stop}
* Newton's first attempt at the bias cell's operating point never converges and costs 100 iterations,
* so every operating point starts with gmin stepping
.option noopiter

vsupply VDD 0 {vdd}
vground VSS 0 0
* the bias cell sets VBN, with PDN held high
xbias VBN VDD VDD VSS tocml_bias_1

va a 0 pwl(0 {vdd - drive} {edge_up} {vdd - drive} {edge_up + ramp} {vdd} {edge_down} {vdd} {edge_down + ramp} {vdd - drive})
vb an 0 pwl(0 {vdd} {edge_up} {vdd} {edge_up + ramp} {vdd - drive} {edge_down} {vdd - drive} {edge_down + ramp} {vdd})
xdut a an y yn VBN VDD VDD VSS tocml_buf_1
cy y 0 10f
cyn yn 0 10f

* the carry cell: four copies, each toggling one input on A's waveform with the others at levels
* that pass it to W, V or both. copy 1 toggles A1, 2 B1, 3 B0 and 4 A0.
vhigh high 0 {vdd}
vlow low 0 {vdd - drive}
xcarry1 a an low high high low high low w1 wn1 v1 vn1 VBN VDD VDD VSS tocml_carry2_1
cw1 w1 0 10f
cwn1 wn1 0 10f
cv1 v1 0 10f
cvn1 vn1 0 10f
xcarry2 high low a an low high low high w2 wn2 v2 vn2 VBN VDD VDD VSS tocml_carry2_1
cw2 w2 0 10f
cwn2 wn2 0 10f
cv2 v2 0 10f
cvn2 vn2 0 10f
xcarry3 high low low high high low a an w3 wn3 v3 vn3 VBN VDD VDD VSS tocml_carry2_1
cw3 w3 0 10f
cwn3 wn3 0 10f
cv3 v3 0 10f
cvn3 vn3 0 10f
xcarry4 high low low high a an low high w4 wn4 v4 vn4 VBN VDD VDD VSS tocml_carry2_1
cw4 w4 0 10f
cwn4 wn4 0 10f
cv4 v4 0 10f
cvn4 vn4 0 10f

.control
let step = 2e-12
tran $&step $&stop
* settled levels
let before_up = edge_up - 1e-12
let before_down = edge_down - 1e-12
meas tran a_low find v(a) at=$&before_up
meas tran a_high find v(a) at=$&before_down
meas tran y_low find v(y) at=$&before_up
meas tran y_high find v(y) at=$&before_down
meas tran yn_high find v(yn) at=$&before_up
meas tran yn_low find v(yn) at=$&before_down
let a_mid = (a_low + a_high) / 2
let y_mid = (y_low + y_high) / 2
let yn_mid = (yn_low + yn_high) / 2

* a rising A raises Y and lowers Y_N, a falling one the opposite
meas tran y_up trig v(a) val=$&a_mid rise=1 targ v(y) val=$&y_mid rise=1
meas tran yn_down trig v(a) val=$&a_mid rise=1 targ v(yn) val=$&yn_mid fall=1
meas tran y_down trig v(a) val=$&a_mid fall=1 targ v(y) val=$&y_mid fall=1
meas tran yn_up trig v(a) val=$&a_mid fall=1 targ v(yn) val=$&yn_mid rise=1
compose edges values $&y_up $&yn_down $&y_down $&yn_up
let buf_ps = 1e12 * vecmax(edges)
let edges_ps = 1e12 * edges
* the carry cell's edges, each net at its own midpoint, as for the buffer
meas tran w1_before find v(w1) at=$&before_up
meas tran w1_after find v(w1) at=$&before_down
let w1_mid = (w1_before + w1_after) / 2
meas tran wn1_before find v(wn1) at=$&before_up
meas tran wn1_after find v(wn1) at=$&before_down
let wn1_mid = (wn1_before + wn1_after) / 2
meas tran v1_before find v(v1) at=$&before_up
meas tran v1_after find v(v1) at=$&before_down
let v1_mid = (v1_before + v1_after) / 2
meas tran vn1_before find v(vn1) at=$&before_up
meas tran vn1_after find v(vn1) at=$&before_down
let vn1_mid = (vn1_before + vn1_after) / 2
meas tran w2_before find v(w2) at=$&before_up
meas tran w2_after find v(w2) at=$&before_down
let w2_mid = (w2_before + w2_after) / 2
meas tran wn2_before find v(wn2) at=$&before_up
meas tran wn2_after find v(wn2) at=$&before_down
let wn2_mid = (wn2_before + wn2_after) / 2
meas tran v2_before find v(v2) at=$&before_up
meas tran v2_after find v(v2) at=$&before_down
let v2_mid = (v2_before + v2_after) / 2
meas tran vn2_before find v(vn2) at=$&before_up
meas tran vn2_after find v(vn2) at=$&before_down
let vn2_mid = (vn2_before + vn2_after) / 2
meas tran w3_before find v(w3) at=$&before_up
meas tran w3_after find v(w3) at=$&before_down
let w3_mid = (w3_before + w3_after) / 2
meas tran wn3_before find v(wn3) at=$&before_up
meas tran wn3_after find v(wn3) at=$&before_down
let wn3_mid = (wn3_before + wn3_after) / 2
meas tran v4_before find v(v4) at=$&before_up
meas tran v4_after find v(v4) at=$&before_down
let v4_mid = (v4_before + v4_after) / 2
meas tran vn4_before find v(vn4) at=$&before_up
meas tran vn4_after find v(vn4) at=$&before_down
let vn4_mid = (vn4_before + vn4_after) / 2
meas tran w1_up trig v(a) val=$&a_mid rise=1 targ v(w1) val=$&w1_mid rise=1
meas tran w1_down trig v(a) val=$&a_mid fall=1 targ v(w1) val=$&w1_mid fall=1
meas tran wn1_up trig v(a) val=$&a_mid rise=1 targ v(wn1) val=$&wn1_mid fall=1
meas tran wn1_down trig v(a) val=$&a_mid fall=1 targ v(wn1) val=$&wn1_mid rise=1
meas tran v1_up trig v(a) val=$&a_mid rise=1 targ v(v1) val=$&v1_mid rise=1
meas tran v1_down trig v(a) val=$&a_mid fall=1 targ v(v1) val=$&v1_mid fall=1
meas tran vn1_up trig v(a) val=$&a_mid rise=1 targ v(vn1) val=$&vn1_mid fall=1
meas tran vn1_down trig v(a) val=$&a_mid fall=1 targ v(vn1) val=$&vn1_mid rise=1
meas tran w2_up trig v(a) val=$&a_mid rise=1 targ v(w2) val=$&w2_mid rise=1
meas tran w2_down trig v(a) val=$&a_mid fall=1 targ v(w2) val=$&w2_mid fall=1
meas tran wn2_up trig v(a) val=$&a_mid rise=1 targ v(wn2) val=$&wn2_mid fall=1
meas tran wn2_down trig v(a) val=$&a_mid fall=1 targ v(wn2) val=$&wn2_mid rise=1
meas tran v2_up trig v(a) val=$&a_mid rise=1 targ v(v2) val=$&v2_mid rise=1
meas tran v2_down trig v(a) val=$&a_mid fall=1 targ v(v2) val=$&v2_mid fall=1
meas tran vn2_up trig v(a) val=$&a_mid rise=1 targ v(vn2) val=$&vn2_mid fall=1
meas tran vn2_down trig v(a) val=$&a_mid fall=1 targ v(vn2) val=$&vn2_mid rise=1
meas tran w3_up trig v(a) val=$&a_mid rise=1 targ v(w3) val=$&w3_mid rise=1
meas tran w3_down trig v(a) val=$&a_mid fall=1 targ v(w3) val=$&w3_mid fall=1
meas tran wn3_up trig v(a) val=$&a_mid rise=1 targ v(wn3) val=$&wn3_mid fall=1
meas tran wn3_down trig v(a) val=$&a_mid fall=1 targ v(wn3) val=$&wn3_mid rise=1
meas tran v4_up trig v(a) val=$&a_mid rise=1 targ v(v4) val=$&v4_mid rise=1
meas tran v4_down trig v(a) val=$&a_mid fall=1 targ v(v4) val=$&v4_mid fall=1
meas tran vn4_up trig v(a) val=$&a_mid rise=1 targ v(vn4) val=$&vn4_mid fall=1
meas tran vn4_down trig v(a) val=$&a_mid fall=1 targ v(vn4) val=$&vn4_mid rise=1
compose carry_edges values $&w1_up $&w1_down $&wn1_up $&wn1_down $&v1_up $&v1_down $&vn1_up $&vn1_down $&w2_up $&w2_down $&wn2_up $&wn2_down $&v2_up $&v2_down $&vn2_up $&vn2_down $&w3_up $&w3_down $&wn3_up $&wn3_down $&v4_up $&v4_down $&vn4_up $&vn4_down
let carry2_ps = 1e12 * vecmax(carry_edges)
let carry_edges_ps = 1e12 * carry_edges
print edges_ps carry_edges_ps
print buf_ps carry2_ps
.endc
.end
