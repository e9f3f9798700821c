* behavioural stand-in for tocml_drv_1: each drain sinks one chosen current while its side is on and
* another while it is off, and the steering follows A through a lag with its own rising and falling
* time constants (rise_ohm and fall_ohm on 1 pF)
.subckt tocml_drv_1 A A_N Y Y_N VBN PDN VDD VSS
btarget target 0 v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.02))
bsteer 0 steer i = (v(target) - v(steer)) / (v(target) > v(steer) ? $rise_ohm : $fall_ohm)
csteer steer 0 1p
by Y VSS i = $y_on * (1 - v(steer)) + $y_off * v(steer)
byn Y_N VSS i = $yn_on * v(steer) + $yn_off * (1 - v(steer))
cy Y VSS $y_cap
cyn Y_N VSS $yn_cap
.ends
* and for tocml_term_1, ideal loads
.subckt tocml_term_1 A A_N VBN PDN VDD VSS
ra VDD A 3k
ran VDD A_N 3k
.ends
* and for tocml_buf_1, input capacitance and outputs that follow the inputs
.subckt tocml_buf_1 A A_N Y Y_N VBN PDN VDD VSS
ca A 0 20f
can A_N 0 20f
by Y 0 v = v(A)
byn Y_N 0 v = v(A_N)
.ends
* and for tocml_bias_1, a fixed VBN, which the stand-ins above do not read
.subckt tocml_bias_1 VBN PDN VDD VSS
vbn VBN VSS 0.6
.ends
