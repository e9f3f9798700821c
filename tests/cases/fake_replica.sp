* behavioural stand-in for tocml_bias_1 whose replica node stands $error V under 0.70 VDD, and a fixed VBN
.subckt tocml_bias_1 VBN PDN VDD VSS
brep rep 0 v = 0.7 * v(VDD) - $error
vbn VBN VSS 0.6
.ends
