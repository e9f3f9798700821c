tocml_buf_1, tocml_tie_1, tocml_carry2_1, tocml_dlat_1, tocml_and2_1, tocml_xor2_1, tocml_mux2_1 and tocml_cmos2cml_1 static swing, least over every input state
* the inputs sit at vdd and vdd - 0.25 V. each cell is one copy stepped through its states, so
* that a mismatch sample stays one circuit. the swing of a net is its lowest level in the states
* that drive it high less its highest level in the states that drive it low, and a cell's swing is
* the least over its output nets. the tie has one state, so its swing is its Y less its Y_N. the
* carry cell steps through all sixteen codes and is judged by its multiplexer form, which is what
* it drives on every code. the AND2, XOR2 and MUX2 take their inputs from bits of the same codes, so
* each meets every state of its own inputs. high_mv is how far the lowest high level of an output
* lies under vdd. tocml_cmos2cml_1 takes its CMOS input from rail to rail, and the levels of the
* CMOS output of tocml_cml2cmos_1 are printed in volts.
* the latch runs through six states of {phase} each in a transient, since it holds two states at
* one input: transparent with D high, holding 1 with D high and then low, transparent with D low,
* holding 0 with D low and then high. D moves only while CLK is low, a whole state from any clock
* edge. its levels are read at the end of each state, and dlat_lost is 1 where it loses its state.

.param vdd=1.2
.param drive=0.25
.param phase=2n
* with_latch=0 leaves the latch's transient out, for runs that judge only the other cells
.param with_latch=1
.csparam drive={drive}
.csparam phase={phase}
.csparam stop={6 * phase}
.csparam with_latch={with_latch}
* Newton's first attempt at the bias cell's operating point never converges and costs 100 iterations,
* so every operating point starts with gmin stepping. against the direct attempt (signoff sim at commit
* c493baf, all 37 runs) no figure moved by more than 2e-8 of itself or 1e-7 mV
.option noopiter

vsupply VDD 0 {vdd}
vground VSS 0 0
* the bias cell sets VBN, with PDN held high
vbias VDD bias 0
xbias VBN VDD bias VSS tocml_bias_1

* state 0 drives A low, state 1 drives it high
vstate state 0 0
ba a 0 v = v(VDD) - {drive} * (1 - v(state))
bb an 0 v = v(VDD) - {drive} * v(state)

* the meters carry each cell's whole tail current
vmeter VDD cell 0
xdut a an y yn VBN VDD cell VSS tocml_buf_1
vtie VDD tie 0
xtie tie_y tie_yn VBN VDD tie VSS tocml_tie_1

* code bits, most significant first: A1, B1, A0, B0
vcode code 0 0
ba1 a1 0 v = v(VDD) - {drive} * (1 - floor((v(code) + 0.5) / 8))
ba1n a1n 0 v = v(VDD) - {drive} * floor((v(code) + 0.5) / 8)
bb1 b1 0 v = v(VDD) - {drive} * (1 - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))
bb1n b1n 0 v = v(VDD) - {drive} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
ba0 a0 0 v = v(VDD) - {drive} * (1 - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))
ba0n a0n 0 v = v(VDD) - {drive} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb0 b0 0 v = v(VDD) - {drive} * (1 - (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2)))
bb0n b0n 0 v = v(VDD) - {drive} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
vcarry VDD carry 0
xcarry a1 a1n b1 b1n a0 a0n b0 b0n w wn v vn VBN VDD carry VSS tocml_carry2_1

* the latch's inputs, with ramps of 100 ps
.param ramp=100p
vclk clk 0 pwl(0 {vdd} {phase} {vdd} {phase + ramp} {vdd - drive} {3 * phase} {vdd - drive} {3 * phase + ramp} {vdd}
+ {4 * phase} {vdd} {4 * phase + ramp} {vdd - drive})
vclkn clkn 0 pwl(0 {vdd - drive} {phase} {vdd - drive} {phase + ramp} {vdd} {3 * phase} {vdd} {3 * phase + ramp} {vdd - drive}
+ {4 * phase} {vdd - drive} {4 * phase + ramp} {vdd})
vd d 0 pwl(0 {vdd} {2 * phase} {vdd} {2 * phase + ramp} {vdd - drive} {5 * phase} {vdd - drive} {5 * phase + ramp} {vdd})
vdn dn 0 pwl(0 {vdd - drive} {2 * phase} {vdd - drive} {2 * phase + ramp} {vdd} {5 * phase} {vdd} {5 * phase + ramp} {vdd - drive})
vlatch VDD latch 0
xdlat d dn clk clkn q qn VBN VDD latch VSS tocml_dlat_1

* the gates' inputs are bits of the code. A of the AND2 and XOR2 and A1 of the MUX2 are on A1, A0 of
* the MUX2 on B1, and every lower pair (B or S) on B0. the gates are placed after the other cells, so
* that the mismatch samples of those draw as they did without the gates
vand2 VDD and2 0
xand2 a1 a1n b0 b0n and2_y and2_yn VBN VDD and2 VSS tocml_and2_1
vxor2 VDD xor2 0
xxor2 a1 a1n b0 b0n xor2_y xor2_yn VBN VDD xor2 VSS tocml_xor2_1
vmux2 VDD mux2 0
xmux2 b1 b1n a1 a1n b0 b0n mux2_y mux2_yn VBN VDD mux2 VSS tocml_mux2_1

* the converters follow the state: the CMOS input of tocml_cmos2cml_1 from rail to rail, and the CML
* inputs of tocml_cml2cmos_1 as the buffer's
bcmos acmos 0 v = v(VDD) * v(state)
vcmos2cml VDD cmos2cml 0
xcmos2cml acmos cmos2cml_y cmos2cml_yn VBN VDD cmos2cml VSS tocml_cmos2cml_1
vcml2cmos VDD cml2cmos 0
xcml2cmos a an cml2cmos_y VBN VDD cml2cmos VSS tocml_cml2cmos_1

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
let tie_tail_ua = 1e6 * i(vtie)[0]
let bias_ua = 1e6 * i(vbias)[0]
let tie_mv = 1000 * (v(tie_y)[0] - v(tie_yn)[0])
let tie_high_mv = 1000 * (v(VDD)[0] - v(tie_y)[0])
print y_mv yn_mv high_mv tail_ua tie_high_mv
print tie_tail_ua bias_ua
print buf_mv tie_mv

let cmos2cml_mv = 1000 * (v(cmos2cml_y)[1] - v(cmos2cml_y)[0])
if 1000 * (v(cmos2cml_yn)[0] - v(cmos2cml_yn)[1]) < cmos2cml_mv
  let cmos2cml_mv = 1000 * (v(cmos2cml_yn)[0] - v(cmos2cml_yn)[1])
end
let cmos2cml_high_mv = 1000 * (v(VDD)[1] - v(cmos2cml_y)[1])
if 1000 * (v(VDD)[0] - v(cmos2cml_yn)[0]) > cmos2cml_high_mv
  let cmos2cml_high_mv = 1000 * (v(VDD)[0] - v(cmos2cml_yn)[0])
end
let cmos2cml_tail_ua = 1e6 * mean(i(vcmos2cml))
let cml2cmos_low_v = v(cml2cmos_y)[0]
let cml2cmos_high_v = v(cml2cmos_y)[1]
let cml2cmos_ua = 1e6 * mean(i(vcml2cmos))
print cmos2cml_mv cmos2cml_high_mv cmos2cml_tail_ua
print cml2cmos_low_v cml2cmos_high_v cml2cmos_ua

dc vcode 0 15 1
* each input's logic level, and each output's level in the multiplexer form
let middle = v(VDD) - drive / 2
let in_a1 = v(a1) gt middle
let in_b1 = v(b1) gt middle
let in_a0 = v(a0) gt middle
let in_b0 = v(b0) gt middle
let want_w = in_b0 * in_a1 + (1 - in_b0) * in_b1
let want_v = in_a0 * in_a1 + (1 - in_a0) * in_b1
* a net's lowest high and highest low, with the other states masked off by a volt
let w_high = vecmin(v(w) + (1 - want_w))
let w_low = vecmax(v(w) - want_w)
let wn_high = vecmin(v(wn) + want_w)
let wn_low = vecmax(v(wn) - (1 - want_w))
let v_high = vecmin(v(v) + (1 - want_v))
let v_low = vecmax(v(v) - want_v)
let vn_high = vecmin(v(vn) + want_v)
let vn_low = vecmax(v(vn) - (1 - want_v))
let carry2_w_mv = 1000 * (w_high - w_low)
if 1000 * (wn_high - wn_low) < carry2_w_mv
  let carry2_w_mv = 1000 * (wn_high - wn_low)
end
let carry2_v_mv = 1000 * (v_high - v_low)
if 1000 * (vn_high - vn_low) < carry2_v_mv
  let carry2_v_mv = 1000 * (vn_high - vn_low)
end
let lowest_high = w_high
if wn_high < lowest_high
  let lowest_high = wn_high
end
if v_high < lowest_high
  let lowest_high = v_high
end
if vn_high < lowest_high
  let lowest_high = vn_high
end
let carry2_high_mv = 1000 * (v(VDD)[0] - lowest_high)
let carry2_tail_ua = 1e6 * mean(i(vcarry))
print carry2_tail_ua
print carry2_w_mv carry2_v_mv carry2_high_mv

* the gates, each judged as the carry cell's outputs
let want_and2 = in_a1 * in_b0
let want_xor2 = in_a1 + in_b0 - 2 * in_a1 * in_b0
let want_mux2 = in_b0 * in_a1 + (1 - in_b0) * in_b1
let and2_y_high = vecmin(v(and2_y) + (1 - want_and2))
let and2_y_low = vecmax(v(and2_y) - want_and2)
let and2_yn_high = vecmin(v(and2_yn) + want_and2)
let and2_yn_low = vecmax(v(and2_yn) - (1 - want_and2))
let xor2_y_high = vecmin(v(xor2_y) + (1 - want_xor2))
let xor2_y_low = vecmax(v(xor2_y) - want_xor2)
let xor2_yn_high = vecmin(v(xor2_yn) + want_xor2)
let xor2_yn_low = vecmax(v(xor2_yn) - (1 - want_xor2))
let mux2_y_high = vecmin(v(mux2_y) + (1 - want_mux2))
let mux2_y_low = vecmax(v(mux2_y) - want_mux2)
let mux2_yn_high = vecmin(v(mux2_yn) + want_mux2)
let mux2_yn_low = vecmax(v(mux2_yn) - (1 - want_mux2))
let and2_mv = 1000 * (and2_y_high - and2_y_low)
if 1000 * (and2_yn_high - and2_yn_low) < and2_mv
  let and2_mv = 1000 * (and2_yn_high - and2_yn_low)
end
let xor2_mv = 1000 * (xor2_y_high - xor2_y_low)
if 1000 * (xor2_yn_high - xor2_yn_low) < xor2_mv
  let xor2_mv = 1000 * (xor2_yn_high - xor2_yn_low)
end
let mux2_mv = 1000 * (mux2_y_high - mux2_y_low)
if 1000 * (mux2_yn_high - mux2_yn_low) < mux2_mv
  let mux2_mv = 1000 * (mux2_yn_high - mux2_yn_low)
end
let lowest_high = and2_y_high
if and2_yn_high < lowest_high
  let lowest_high = and2_yn_high
end
let and2_high_mv = 1000 * (v(VDD)[0] - lowest_high)
let lowest_high = xor2_y_high
if xor2_yn_high < lowest_high
  let lowest_high = xor2_yn_high
end
let xor2_high_mv = 1000 * (v(VDD)[0] - lowest_high)
let lowest_high = mux2_y_high
if mux2_yn_high < lowest_high
  let lowest_high = mux2_yn_high
end
let mux2_high_mv = 1000 * (v(VDD)[0] - lowest_high)
let and2_tail_ua = 1e6 * mean(i(vand2))
let xor2_tail_ua = 1e6 * mean(i(vxor2))
let mux2_tail_ua = 1e6 * mean(i(vmux2))
print and2_tail_ua xor2_tail_ua mux2_tail_ua
print and2_mv xor2_mv mux2_mv
print and2_high_mv xor2_high_mv mux2_high_mv

if with_latch > 0
  tran 50p $&stop 0 50p
  * the end of each state, 0.1 phase before the next edge
  let ends = phase * (vector(6) + 0.9)
  let q_ends = vector(6)
  let qn_ends = vector(6)
  let i = 0
  while i < 6
    let moment = ends[i]
    meas tran q_at find v(q) at=$&moment
    meas tran qn_at find v(qn) at=$&moment
    let q_ends[i] = q_at
    let qn_ends[i] = qn_at
    let i = i + 1
  end
  * Q is 1 in the first three states and 0 in the last three
  let q_high = vecmin(q_ends[0,2])
  let q_low = vecmax(q_ends[3,5])
  let qn_high = vecmin(qn_ends[3,5])
  let qn_low = vecmax(qn_ends[0,2])
  let dlat_mv = 1000 * (q_high - q_low)
  if 1000 * (qn_high - qn_low) < dlat_mv
    let dlat_mv = 1000 * (qn_high - qn_low)
  end
  let lowest_high = q_high
  if qn_high < lowest_high
    let lowest_high = qn_high
  end
  let dlat_high_mv = 1000 * (v(VDD)[0] - lowest_high)
  let dlat_lost = 0
  if q_ends[2] lt qn_ends[2]
    let dlat_lost = 1
  end
  if q_ends[5] gt qn_ends[5]
    let dlat_lost = 1
  end
  let dlat_tail_ua = 1e6 * mean(i(vlatch))
  print dlat_tail_ua
  print dlat_mv dlat_high_mv dlat_lost
end
.endc
.end
