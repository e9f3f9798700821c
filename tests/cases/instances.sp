xdut title line that names tocml_tie_1
* xold a an y yn VBN PDN VDD VSS tocml_tie_1
xbias VBN PDN VDD VSS tocml_bias_1
xtail drain VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
x1 a an y
+ yn VBN PDN VDD VSS tocml_buf_1
X2 y yn z zn VBN PDN VDD VSS tocml_buf_1 m=2
vdd VDD 0 tocml_buf_2
.end
