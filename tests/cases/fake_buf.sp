* behavioural stand-in for tocml_buf_1 with chosen levels (drops below VDD) and output time constants
.subckt tocml_buf_1 A A_N Y Y_N VBN PDN VDD VSS
bsteer steer 0 v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.02))
by y_source 0 v = v(VDD) - $y_low + ($y_low - $y_high) * v(steer)
byn yn_source 0 v = v(VDD) - $yn_low + ($yn_low - $yn_high) * (1 - v(steer))
ry y_source Y 100
cy Y 0 {$y_tau / 100}
ryn yn_source Y_N 100
cyn Y_N 0 {$yn_tau / 100}
.ends
* and for tocml_tie_1, Y at VDD and Y_N 300 mV under it
.subckt tocml_tie_1 Y Y_N VBN PDN VDD VSS
by Y 0 v = v(VDD)
byn Y_N 0 v = v(VDD) - 0.3
.ends
* and for tocml_bias_1, a fixed VBN, which the stand-ins above do not read
.subckt tocml_bias_1 VBN PDN VDD VSS
vbn VBN VSS 0.6
.ends
