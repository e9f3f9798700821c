* behavioural stand-ins for the standby bench. the bias cell drives VBN to 0.6 V through 100 Ohm while
* PDN is high, and once PDN is low pulls it towards $held through a conductance of $pulldown S. its own
* supply current is $bias_standby nA once PDN is low, with $slow nA more that decays with a time constant
* of $tau. the other cells draw their standby current and tails that follow VBN.
.subckt tocml_bias_1 VBN PDN VDD VSS
bon on 0 v = 0.5 * (1 + tanh((v(PDN) - 0.5 * v(VDD)) / 0.02))
bdrive VSS VBN i = v(on) * 1e-2 * (0.6 - v(VBN)) + (1 - v(on)) * $pulldown * ($held - v(VBN))
cvbn VBN VSS 1p
bcharge 0 slow i = v(on) * 1e-2 * (1 - v(slow)) - (1 - v(on)) * v(slow) * 1e-12 / $tau
cslow slow 0 1p
bsupply VDD VSS i = 200e-6 * v(on) + (1 - v(on)) * 1e-9 * ($bias_standby + $slow * v(slow))
.ends
.subckt tocml_buf_1 A A_N Y Y_N VBN PDN VDD VSS
bsupply VDD VSS i = $buf_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
ry VDD Y 3k
ryn VDD Y_N 3k
.ends
.subckt tocml_tie_1 Y Y_N VBN PDN VDD VSS
bsupply VDD VSS i = $tie_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
ry VDD Y 3k
ryn VDD Y_N 3k
.ends
.subckt tocml_carry2_1 A1 A1_N B1 B1_N A0 A0_N B0 B0_N W W_N V V_N VBN PDN VDD VSS
bsupply VDD VSS i = $carry_standby * 1e-9 + 4e-4 * max(v(VBN), 0)
rw VDD W 3k
rwn VDD W_N 3k
rv VDD V 3k
rvn VDD V_N 3k
.ends
.subckt tocml_dlat_1 D D_N CLK CLK_N Q Q_N VBN PDN VDD VSS
bsupply VDD VSS i = $dlat_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
rq VDD Q 3k
rqn VDD Q_N 3k
.ends
.subckt tocml_and2_1 A A_N B B_N Y Y_N VBN PDN VDD VSS
bsupply VDD VSS i = $and2_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
ry VDD Y 3k
ryn VDD Y_N 3k
.ends
.subckt tocml_xor2_1 A A_N B B_N Y Y_N VBN PDN VDD VSS
bsupply VDD VSS i = $xor2_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
ry VDD Y 3k
ryn VDD Y_N 3k
.ends
.subckt tocml_mux2_1 A0 A0_N A1 A1_N S S_N Y Y_N VBN PDN VDD VSS
bsupply VDD VSS i = $mux2_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
ry VDD Y 3k
ryn VDD Y_N 3k
.ends
.subckt tocml_drv_1 A A_N Y Y_N VBN PDN VDD VSS
by Y VSS i = 0.5e-9 * $term_standby + 1e-4 * max(v(VBN), 0)
byn Y_N VSS i = 0.5e-9 * $term_standby + 1e-4 * max(v(VBN), 0)
.ends
.subckt tocml_term_1 A A_N VBN PDN VDD VSS
ra VDD A 3k
ran VDD A_N 3k
.ends
.subckt tocml_cmos2cml_1 A Y Y_N VBN PDN VDD VSS
bsupply VDD VSS i = $cmos2cml_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
ry VDD Y 3k
ryn VDD Y_N 3k
.ends
.subckt tocml_cml2cmos_1 A A_N Y VBN PDN VDD VSS
bsupply VDD VSS i = $cml2cmos_standby * 1e-9 + 2e-4 * max(v(VBN), 0)
.ends
