* behavioural stand-in for tocml_carry2_1 in its multiplexer form, each output net with its own drops
* below VDD in its low and high state and its own output time constant
.subckt tocml_carry2_1 A1 A1_N B1 B1_N A0 A0_N B0 B0_N W W_N V V_N VBN PDN VDD VSS
blogic_a1 logic_a1 0 v = 0.5 * (1 + tanh((v(A1) - v(A1_N)) / 0.02))
blogic_b1 logic_b1 0 v = 0.5 * (1 + tanh((v(B1) - v(B1_N)) / 0.02))
blogic_a0 logic_a0 0 v = 0.5 * (1 + tanh((v(A0) - v(A0_N)) / 0.02))
blogic_b0 logic_b0 0 v = 0.5 * (1 + tanh((v(B0) - v(B0_N)) / 0.02))
bwant_w want_w 0 v = v(logic_b0) * v(logic_a1) + (1 - v(logic_b0)) * v(logic_b1)
bwant_v want_v 0 v = v(logic_a0) * v(logic_a1) + (1 - v(logic_a0)) * v(logic_b1)
bw w_source 0 v = v(VDD) - $w_low + ($w_low - $w_high) * v(want_w)
bwn wn_source 0 v = v(VDD) - $wn_low + ($wn_low - $wn_high) * (1 - v(want_w))
bv v_source 0 v = v(VDD) - $v_low + ($v_low - $v_high) * v(want_v)
bvn vn_source 0 v = v(VDD) - $vn_low + ($vn_low - $vn_high) * (1 - v(want_v))
rw w_source W 100
cw W 0 {$w_tau / 100}
rwn wn_source W_N 100
cwn W_N 0 {$wn_tau / 100}
rv v_source V 100
cv V 0 {$v_tau / 100}
rvn vn_source V_N 100
cvn V_N 0 {$vn_tau / 100}
.ends
