tocml_buf_1 output pole, 10 fF on each output, inputs held at 250 mV
.param vdd=1.2
.param drive=0.25
vsupply VDD 0 {vdd}
vground VSS 0 0
ifixture VSS VBN 120u
xfixture VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
va a 0 {vdd}
vb an 0 {vdd - drive}
xdut a an y yn VBN VDD VDD VSS tocml_buf_1
cy y 0 10f
cyn yn 0 10f
iy 0 y dc 0 ac 1
iyn 0 yn dc 0 ac 1
.control
ac dec 50 1e7 1e12
meas ac y_ohm find vm(y) at=1e7
meas ac yn_ohm find vm(yn) at=1e7
let y_corner = y_ohm / sqrt(2)
let yn_corner = yn_ohm / sqrt(2)
meas ac y_hz when vm(y)=$&y_corner
meas ac yn_hz when vm(yn)=$&yn_corner
let y_ff = 1e15 / (2 * pi * y_hz * y_ohm)
let yn_ff = 1e15 / (2 * pi * yn_hz * yn_ohm)
print y_ff yn_ff
.endc
.end
