* three fingers of one pair device, one turned round, a finger of another width and a resistor
.subckt fingers A A_N Y Y_N VBN VDD VSS
X0 Y A tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 tail A Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 Y A tail VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 tail A Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p
+ ps=4.68u w=2u l=0.13u pre_layout=0
X4 Y A tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X5 Y_N A_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 m=2
X6 Y_N A_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0 sa=1u
X8 VSS VBN tail VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0 sa=1u
XR1 VDD Y VSS rppd w=0.5u l=5u
XR2 VDD Y VSS rppd w=0.5u l=5u
C0 Y VSS 1.5f
.ends fingers
