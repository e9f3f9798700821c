tocml_buf_1 and tocml_tie_1 static swing, least of Y and Y_N over both input states
* the inputs sit at vdd and vdd - 0.25 V. one copy of the cell is stepped through both states,
* so that a mismatch sample stays one circuit. the swing of a net is its level in the state that
* drives it high less its level in the state that drives it low. the tie has one state, so its
* swing is its Y less its Y_N.

.param vdd=1.2
.param drive=0.25

vsupply VDD 0 {vdd}
vground VSS 0 0
* the bias cell sets VBN, with PDN held high
xbias VBN VDD VDD VSS tocml_bias_1

* state 0 drives A low, state 1 drives it high
vstate state 0 0
ba a 0 v = v(VDD) - {drive} * (1 - v(state))
bb an 0 v = v(VDD) - {drive} * v(state)

* the meter carries the cell's whole tail current
vmeter VDD cell 0
xdut a an y yn VBN VDD cell VSS tocml_buf_1
xtie tie_y tie_yn VBN VDD VDD VSS tocml_tie_1

.control
dc vstate 0 1 1
let y_mv = 1000 * (v(y)[1] - v(y)[0])
let yn_mv = 1000 * (v(yn)[0] - v(yn)[1])
let buf_mv = y_mv
if yn_mv < buf_mv
  let buf_mv = yn_mv
end
let high_mv = 1000 * (v(VDD)[1] - v(y)[1])
if 1000 * (v(VDD)[0] - v(yn)[0]) > high_mv
  let high_mv = 1000 * (v(VDD)[0] - v(yn)[0])
end
let tail_ua = 1e6 * i(vmeter)[1]
let tie_mv = 1000 * (v(tie_y)[0] - v(tie_yn)[0])
let tie_high_mv = 1000 * (v(VDD)[0] - v(tie_y)[0])
print y_mv yn_mv high_mv tail_ua tie_high_mv
print buf_mv tie_mv
.endc
.end
