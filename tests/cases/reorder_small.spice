* the cells of a small bench
* inner, extracted by Magic
.subckt inner A B VSS
X0 A net_3_1_6__a_100_200t0 VSS rppd l=12u w=1u postsim=1
X1 net_3_1_6 B__label2xt0 VSS__label1xt3 rppd l=12u w=1u
+ postsim=1
R0 net_3_1_6 net_3_1_6__a_100_200t0 12.5
R1 B B__label2xt0 3.1
C0 net_3_1_6__a_100_200t0 VSS 1.2e-16
C1 B__label2xt0 VSS__label1xt3 4.5e-17
.ends inner

* outer, extracted by Magic
.subckt outer VDD VSS OUT
+ BIAS
X0 VDD__label8xt1 BIAS__label3xt0 OUT__a_12_40t2 VDD__label8xt2 sg13_lv_pmos ad=0.72p pd=4.72u
+ as=0.72p ps=4.72u w=2u l=4u pre_layout=0
X1 OUT__a_12_40t2 pgate
+ VSS__label9xt4 VSS sg13_lv_nmos w=1u l=16u pre_layout=0
Xq1 pgate pgate VSS__label9xt4 VSS npn13G2 nx=1
X2 xa1_zero__a_316_423t2 pgate__a_20_8t1 cap_cmim l=29u w=29u
X3 OUT BIAS__label3xt0 VSS__label9xt4 inner
Rw0 VDD VDD__label8xt1 48.2
Rw1 VDD__label8xt1 VDD__label8xt2 19.9
Rw2 OUT OUT__a_12_40t2 5.5
Rw3 xa1_zero xa1_zero__a_316_423t2 2.0
Rw4 pgate pgate__a_20_8t1 0.8
Cw0 VDD__label8xt2 VSS__label9xt4 7.3e-15
Cw1 BIAS__label3xt0 OUT 3.6e-16
Cw2 pgate__a_20_8t1 VSS 1.1e-15
.ends outer
