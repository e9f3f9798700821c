128 unit tails with VBN held at 0 V, operating point
.param vdd=1.2
vgate VBN 0 0
vtails drain 0 {vdd - 0.4}
xtails drain VBN 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=128
.control
op
let tails_ua = -1e6 * i(vtails)
print tails_ua
.endc
.end
