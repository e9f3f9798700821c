divide-by-two of two tocml_dlat_1 clocked by a 250 mV square wave at freq
* the first latch is transparent while clk is high and the second while clkn is high, and the
* first takes its D from the second's Q_N. the latches load only each other. the clock swings
* between vdd - 0.25 V and vdd with the toggle deck's edges, 50 ps end to end or a quarter period
* above 5 GHz. after `warm` clock periods the four outputs are written to divider.txt over the
* next `judged`, for benches/toggle.py to judge. the transient steps at most 4 ps. against 1 ps
* (signoff sim at commit c493baf, both corners) every step of the search took the same side for the
* same reason, and the least swing of a run that divides moved by at most 0.25 mV (0.16 mV within
* 10 mV of 250 mV).

.param vdd=1.2
.param drive=0.25
.param freq=1g
.param ramp={min(50p, 0.25 / freq)}
.param warm=8
.param judged=4
.param stop={(warm + judged) / freq}
.csparam stop={stop}
.csparam window={stop - judged / freq}
* Newton's first attempt at the bias cell's operating point never converges and costs 100 iterations,
* so every operating point starts with gmin stepping
.option noopiter

vsupply VDD 0 {vdd}
vground VSS 0 0
* the bias cell sets VBN, with PDN held high
xbias VBN VDD VDD VSS tocml_bias_1

vclk clk 0 pulse({vdd - drive} {vdd} 0 {ramp} {ramp} {0.5 / freq - ramp} {1 / freq})
vclkn clkn 0 pulse({vdd} {vdd - drive} 0 {ramp} {ramp} {0.5 / freq - ramp} {1 / freq})
x1 q2n q2 clk clkn q1 q1n VBN VDD VDD VSS tocml_dlat_1
x2 q1 q1n clkn clk q2 q2n VBN VDD VDD VSS tocml_dlat_1

* the loop is symmetric, so its operating point starts it from one state
.ic v(q1)={vdd} v(q1n)={vdd - 0.3}

.control
let step = 4e-12
tran $&step $&stop $&window $&step
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(q1) v(q1n) v(q2) v(q2n)
.endc
.end
