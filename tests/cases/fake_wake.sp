* behavioural stand-ins for the bias bench. from {rise}, VBN rises to $first, returns to $level, rises
* to $second and returns to $level, 20 ns each. each output of the buffer reaches its full drop along
* a straight ramp of its own length.
.subckt tocml_bias_1 VBN PDN VDD VSS
vshape VBN VSS pwl(0 0 {rise} 0 {rise + 20n} $first {rise + 40n} $level {rise + 60n} $second {rise + 80n} $level)
.ends
.subckt tocml_buf_1 A A_N Y Y_N VBN PDN VDD VSS
bsteer steer 0 v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.02))
vyramp yramp 0 pwl(0 0 {rise} 0 {rise + $y_ramp} 1)
vynramp ynramp 0 pwl(0 0 {rise} 0 {rise + $yn_ramp} 1)
by Y 0 v = v(VDD) - v(yramp) * ($y_high + ($y_low - $y_high) * (1 - v(steer)))
byn Y_N 0 v = v(VDD) - v(ynramp) * ($yn_high + ($yn_low - $yn_high) * v(steer))
.ends
