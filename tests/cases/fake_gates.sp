* behavioural stand-ins for tocml_and2_1, tocml_xor2_1, tocml_mux2_1 and tocml_cmos2cml_1, each output
* net with its own drops below VDD in its low and high state, and for tocml_cml2cmos_1 at the rails
.subckt tocml_and2_1 A A_N B B_N Y Y_N VBN PDN VDD VSS
blogic_a logic_a 0 v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.02))
blogic_b logic_b 0 v = 0.5 * (1 + tanh((v(B) - v(B_N)) / 0.02))
bwant want 0 v = v(logic_a) * v(logic_b)
by Y 0 v = v(VDD) - $and2_y_low + ($and2_y_low - $and2_y_high) * v(want)
byn Y_N 0 v = v(VDD) - $and2_yn_low + ($and2_yn_low - $and2_yn_high) * (1 - v(want))
.ends
.subckt tocml_xor2_1 A A_N B B_N Y Y_N VBN PDN VDD VSS
blogic_a logic_a 0 v = 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.02))
blogic_b logic_b 0 v = 0.5 * (1 + tanh((v(B) - v(B_N)) / 0.02))
bwant want 0 v = v(logic_a) + v(logic_b) - 2 * v(logic_a) * v(logic_b)
by Y 0 v = v(VDD) - $xor2_y_low + ($xor2_y_low - $xor2_y_high) * v(want)
byn Y_N 0 v = v(VDD) - $xor2_yn_low + ($xor2_yn_low - $xor2_yn_high) * (1 - v(want))
.ends
.subckt tocml_mux2_1 A0 A0_N A1 A1_N S S_N Y Y_N VBN PDN VDD VSS
blogic_a0 logic_a0 0 v = 0.5 * (1 + tanh((v(A0) - v(A0_N)) / 0.02))
blogic_a1 logic_a1 0 v = 0.5 * (1 + tanh((v(A1) - v(A1_N)) / 0.02))
blogic_s logic_s 0 v = 0.5 * (1 + tanh((v(S) - v(S_N)) / 0.02))
bwant want 0 v = v(logic_s) * v(logic_a1) + (1 - v(logic_s)) * v(logic_a0)
by Y 0 v = v(VDD) - $mux2_y_low + ($mux2_y_low - $mux2_y_high) * v(want)
byn Y_N 0 v = v(VDD) - $mux2_yn_low + ($mux2_yn_low - $mux2_yn_high) * (1 - v(want))
.ends
.subckt tocml_cmos2cml_1 A Y Y_N VBN PDN VDD VSS
bwant want 0 v = 0.5 * (1 + tanh((v(A) - 0.5 * v(VDD)) / 0.02))
by Y 0 v = v(VDD) - $cmos2cml_y_low + ($cmos2cml_y_low - $cmos2cml_y_high) * v(want)
byn Y_N 0 v = v(VDD) - $cmos2cml_yn_low + ($cmos2cml_yn_low - $cmos2cml_yn_high) * (1 - v(want))
.ends
.subckt tocml_cml2cmos_1 A A_N Y VBN PDN VDD VSS
by Y 0 v = v(VDD) * 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.02))
.ends
