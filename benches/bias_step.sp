tocml_bias_1 loop step response, a current pulse into the divider tap with a number of unit tails on VBN
* the pulse pulls the reference down by 13 to 15 mV at {up} and releases it at {down}, so VBN steps
* up and then back. the run writes VBN to step.txt, and benches/bias_loop.py reads the two edges.
* the source reaches the tap by its schematic name, xbias.ref, so this bench runs on the schematic only.

.param vdd=1.2
.param tails=128
.param kick=2u
.param up=1u
.param down=2u
.param stop=3u
.csparam stop={stop}
* the 2 % band of a 6 mV step is 0.12 mV, finer than ngspice's default tolerance on a 0.6 V node
.option reltol=1e-5

vsupply VDD 0 {vdd}
vground VSS 0 0
vpdn PDN 0 {vdd}
xbias VBN PDN VDD VSS tocml_bias_1
ikick xbias.ref 0 pwl(0 0 {up} 0 {up + 1n} {kick} {down} {kick} {down + 1n} 0)

* ngspice refuses a device with m = 0, so at tails = 0 none is placed
vtails VDD drain 0.4
.if (tails > 0)
xtails drain VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m={tails}
.endif

.control
tran 0.2n $&stop 0 0.2n
wrdata step.txt v(VBN)
.endc
.end
