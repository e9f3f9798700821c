tocml_bias_1 amplifier offset, the divider tap less the replica's node, 128 unit tails on VBN
* with the kit's mismatch models each run is one sample. offset_mv is the error of the replica
* drop that the amplifier leaves, and drop_mv is the drop itself.

.param vdd=1.2

vsupply VDD 0 {vdd}
vground VSS 0 0
vpdn PDN 0 {vdd}
xbias VBN PDN VDD VSS tocml_bias_1
vtails VDD drain 0.4
xtails drain VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=128

.control
op
let offset_mv = 1000 * (v(xbias.ref) - v(xbias.rep))
let drop_mv = 1000 * (v(VDD) - v(xbias.rep))
let vbn_mv = 1000 * v(VBN)
print drop_mv vbn_mv
print offset_mv
.endc
.end
