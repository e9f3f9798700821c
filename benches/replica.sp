tocml_bias_1 replica drop against its target of 0.30 vdd, 128 unit tails on VBN
* the replica's load lies between VDD and xbias.rep, so its drop is their difference. error_mv is
* how far the drop lies from 0.30 vdd, whichever side.

.param vdd=1.2
.param share=0.30
.csparam share={share}

vsupply VDD 0 {vdd}
vground VSS 0 0
xbias VBN VDD VDD VSS tocml_bias_1
vtails VDD drain 0.4
xtails drain VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=128

.control
op
let drop_mv = 1000 * (v(VDD) - v(xbias.rep))
let target_mv = 1000 * share * v(VDD)
let signed_mv = drop_mv - target_mv
let error_mv = abs(signed_mv)
let vbn_mv = 1000 * v(VBN)
print drop_mv target_mv signed_mv vbn_mv
print error_mv
.endc
.end
