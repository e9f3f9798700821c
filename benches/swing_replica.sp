tocml_buf_1 static swing on a replica bias, least of Y and Y_N over both input states
* the loop of tocml_bias_1 is modelled here, to compare its amplifier with an ideal one. the
* replica is a half circuit of the deepest stack with the cells' device sizes: rppd load, upper
* and lower pair device with their gates at vdd, and a unit tail. an ideal amplifier (gain 1e4,
* no offset) drives VBN until the replica's load drops 0.30 vdd, and the buffer's tail shares
* that VBN. inputs and swing are as in the plain swing bench.

.param vdd=1.2
.param drive=0.25
.param share=0.30

vsupply VDD 0 {vdd}
vground VSS 0 0

* replica and amplifier
xload VDD rep VSS rppd w=0.5u l=5.63u
xupper rep VDD middle VSS sg13_lv_nmos w=8u l=0.13u ng=4
xlower middle VDD foot VSS sg13_lv_nmos w=8u l=0.13u ng=4
xtail foot VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
btarget target 0 v = (1 - {share}) * v(VDD)
* clamp to the rails, since without it ngspice settles on a false point with VBN in the kilovolts
bamplifier VBN 0 v = max(0, min(v(VDD), 1e4 * (v(rep) - v(target))))

* state 0 drives A low, state 1 drives it high
vstate state 0 0
ba a 0 v = v(VDD) - {drive} * (1 - v(state))
bb an 0 v = v(VDD) - {drive} * v(state)

vmeter VDD cell 0
xdut a an y yn VBN VDD cell VSS tocml_buf_1

.control
dc vstate 0 1 1
let y_mv = 1000 * (v(y)[1] - v(y)[0])
let yn_mv = 1000 * (v(yn)[0] - v(yn)[1])
let buf_mv = y_mv
if yn_mv < buf_mv
  let buf_mv = yn_mv
end
let drop_mv = 1000 * (v(VDD)[1] - v(rep)[1])
let vbn_mv = 1000 * v(VBN)[1]
let tail_ua = 1e6 * i(vmeter)[1]
print y_mv yn_mv drop_mv vbn_mv tail_ua
print buf_mv
.endc
.end
