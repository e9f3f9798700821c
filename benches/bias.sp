tocml_bias_1 wake-up from standby, with a tocml_buf_1 and a number of unit tails on VBN
* overshoot_pct is the peak of VBN after PDN rises over its settled value, in % of that value.
* wake_ns runs from PDN rising until Y and Y_N both stay within 10 % of their own final swing of
* their final levels. the inputs then flip, and swing_mv is the lesser of the two nets' swings,
* each its level in the state that drives it high less its level in the state that drives it low.

.param vdd=1.2
.param drive=0.25
.param tails=128
.param rise=100n
.param flip=2.1u
.param stop=2.3u
.csparam rise={rise}
.csparam flip={flip}
.csparam stop={stop}

vsupply VDD 0 {vdd}
vground VSS 0 0
vpdn PDN 0 pwl(0 0 {rise} 0 {rise + 1n} {vdd})
xbias VBN PDN VDD VSS tocml_bias_1

* A high until the flip, then low
va a 0 pwl(0 {vdd} {flip} {vdd} {flip + 50p} {vdd - drive})
vb an 0 pwl(0 {vdd - drive} {flip} {vdd - drive} {flip + 50p} {vdd})
vmeter VDD cell 0
xdut a an y yn VBN PDN cell VSS tocml_buf_1

* ngspice refuses a device with m = 0, so at tails = 0 none is placed
vtails VDD drain 0.4
.if (tails > 0)
xtails drain VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m={tails}
.endif

.control
tran 0.5n $&stop 0 0.5n
let settled = flip - 1e-9

* levels with A high, then with A low
meas tran y_high find v(y) at=$&settled
meas tran yn_low find v(yn) at=$&settled
meas tran y_low find v(y) at=$&stop
meas tran yn_high find v(yn) at=$&stop
let y_mv = 1000 * (y_high - y_low)
let yn_mv = 1000 * (yn_high - yn_low)
let swing_mv = y_mv
if yn_mv < swing_mv
  let swing_mv = yn_mv
end

meas tran vbn_peak max v(VBN) from=$&rise to=$&settled
meas tran vbn_final find v(VBN) at=$&settled
let overshoot_pct = 100 * (vbn_peak - vbn_final) / vbn_final
let vbn_mv = 1000 * vbn_final

* a net is awake from the first sample after its last one outside its band
let window = (time ge rise) * (time le settled)
let y_late = vecmax(time * window * (abs(v(y) - y_high) gt (0.1e-3 * y_mv)))
let yn_late = vecmax(time * window * (abs(v(yn) - yn_low) gt (0.1e-3 * yn_mv)))
let y_wake_ns = 1e9 * (vecmin(time + (time le y_late)) - rise)
let yn_wake_ns = 1e9 * (vecmin(time + (time le yn_late)) - rise)
if y_wake_ns < 0
  let y_wake_ns = 0
end
if yn_wake_ns < 0
  let yn_wake_ns = 0
end
let wake_ns = y_wake_ns
if yn_wake_ns > wake_ns
  let wake_ns = yn_wake_ns
end

meas tran tail_a find i(vmeter) at=$&settled
meas tran tails_a find i(vtails) at=$&settled
let tail_ua = 1e6 * tail_a
let tails_ua = 1e6 * tails_a
print y_mv yn_mv y_wake_ns yn_wake_ns vbn_mv tail_ua tails_ua
print overshoot_pct wake_ns swing_mv
.endc
.end
