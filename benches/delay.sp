tocml_buf_1 delay, worst of four single-ended edges, 10 fF on each output
* input slew: A and A_N are straight ramps between vdd - 0.25 V and vdd, in opposite senses,
* that take 30 ps from 20 to 80 % of the swing (50 ps end to end).
* thresholds: every net is timed single-ended at its own 50 % point, the midpoint of its settled
* levels in this run (vdd - 0.125 V on the inputs), never at the crossing of a net and its
* complement. buf_ps is the greatest of A to Y and A to Y_N on both input edges.

.param vdd=1.2
.param drive=0.25
.param ramp=50p
.param edge_up=300p
.param edge_down=800p
.param stop=1.3n
.csparam edge_up={edge_up}
.csparam edge_down={edge_down}
.csparam stop={stop}

vsupply VDD 0 {vdd}
vground VSS 0 0
* the bias cell sets VBN, with PDN held high
xbias VBN VDD VDD VSS tocml_bias_1

va a 0 pwl(0 {vdd - drive} {edge_up} {vdd - drive} {edge_up + ramp} {vdd} {edge_down} {vdd} {edge_down + ramp} {vdd - drive})
vb an 0 pwl(0 {vdd} {edge_up} {vdd} {edge_up + ramp} {vdd - drive} {edge_down} {vdd - drive} {edge_down + ramp} {vdd})
xdut a an y yn VBN VDD VDD VSS tocml_buf_1
cy y 0 10f
cyn yn 0 10f

.control
let step = 0.2e-12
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
print edges_ps
print buf_ps
.endc
.end
