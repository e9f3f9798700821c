chain of five tocml_buf_1 toggled by a 250 mV square wave at freq
* five stages in a chain, each driving the next and 10 fF on each output. a stage is one cell with
* its other inputs held at the levels that pass the signal, and benches/toggle.py puts the stage of
* another cell in place of the buffer's below. the first is driven between vdd - 0.25 V and vdd
* with edges of 30 ps from 20 to 80 % (50 ps end to end), or of a quarter period above 5 GHz. the
* fourth is judged, so that its input has passed three cells. chain_mv is the lesser peak-to-peak
* swing of its two outputs over the last two periods, and stage_ps the greatest single-ended delay
* into it in the last period, each net timed at the midpoint of its own levels. the transient's
* time step is at most step, 4 ps in the buffer chain. against 1 ps (signoff sim at commit c493baf,
* both corners) every step of its search took the same side, chain_mv moved by at most 0.17 mV
* (0.06 mV within 10 mV of 250 mV) and stage_ps by 0.035 ps.

.param vdd=1.2
.param drive=0.25
.param freq=1g
.param ramp={min(50p, 0.25 / freq)}
.param settle=1n
.param stop={settle + 4 / freq}
.param step=4p
.csparam stop={stop}
.csparam step={step}
.csparam window={stop - 2 / freq}
.csparam last={stop - 1 / freq}
* Newton's first attempt at the bias cell's operating point never converges and costs 100 iterations,
* so every operating point starts with gmin stepping
.option noopiter
* KLU factors the carry chain's 1619 equations three to seven times faster than the default solver, and
* with it and noopiter every chain_mv of the 70 chain runs (signoff sim at commit c493baf, both
* corners) was the same to seven digits
.option klu

vsupply VDD 0 {vdd}
vground VSS 0 0
* the bias cell sets VBN, with PDN held high
xbias VBN VDD VDD VSS tocml_bias_1
vlow low 0 {vdd - drive}

.subckt stage a a_n y y_n vbn vdd low vss
xcell a a_n y y_n vbn vdd vdd vss tocml_buf_1
.ends

va in 0 pulse({vdd - drive} {vdd} 0 {ramp} {ramp} {0.5 / freq - ramp} {1 / freq})
vb in_n 0 pulse({vdd} {vdd - drive} 0 {ramp} {ramp} {0.5 / freq - ramp} {1 / freq})
x1 in in_n y1 yn1 VBN VDD low VSS stage
x2 y1 yn1 y2 yn2 VBN VDD low VSS stage
x3 y2 yn2 y3 yn3 VBN VDD low VSS stage
x4 y3 yn3 y4 yn4 VBN VDD low VSS stage
x5 y4 yn4 y5 yn5 VBN VDD low VSS stage
c1 y1 0 10f
c1n yn1 0 10f
c2 y2 0 10f
c2n yn2 0 10f
c3 y3 0 10f
c3n yn3 0 10f
c4 y4 0 10f
c4n yn4 0 10f
c5 y5 0 10f
c5n yn5 0 10f

.control
tran $&step $&stop 0 $&step
meas tran y_top max v(y4) from=$&window to=$&stop
meas tran y_bottom min v(y4) from=$&window to=$&stop
meas tran yn_top max v(yn4) from=$&window to=$&stop
meas tran yn_bottom min v(yn4) from=$&window to=$&stop
let y_mv = 1000 * (y_top - y_bottom)
let yn_mv = 1000 * (yn_top - yn_bottom)
let chain_mv = y_mv
if yn_mv < chain_mv
  let chain_mv = yn_mv
end

meas tran y3_top max v(y3) from=$&window to=$&stop
meas tran y3_bottom min v(y3) from=$&window to=$&stop
meas tran yn3_top max v(yn3) from=$&window to=$&stop
meas tran yn3_bottom min v(yn3) from=$&window to=$&stop
let y3_mid = (y3_top + y3_bottom) / 2
let yn3_mid = (yn3_top + yn3_bottom) / 2
let y_mid = (y_top + y_bottom) / 2
let yn_mid = (yn_top + yn_bottom) / 2
meas tran y_up trig v(y3) val=$&y3_mid rise=1 td=$&last targ v(y4) val=$&y_mid rise=1 td=$&last
meas tran y_down trig v(y3) val=$&y3_mid fall=1 td=$&last targ v(y4) val=$&y_mid fall=1 td=$&last
meas tran yn_up trig v(yn3) val=$&yn3_mid rise=1 td=$&last targ v(yn4) val=$&yn_mid rise=1 td=$&last
meas tran yn_down trig v(yn3) val=$&yn3_mid fall=1 td=$&last targ v(yn4) val=$&yn_mid fall=1 td=$&last
compose edges values $&y_up $&y_down $&yn_up $&yn_down
let stage_ps = 1e12 * vecmax(edges)
print y_mv yn_mv stage_ps
print chain_mv
.endc
.end
