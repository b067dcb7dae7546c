* pair, extracted by Magic
.subckt pair inp inn out tail bias vdd vss
X0 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=12.5p ps=0.1m w=2u l=0.13u pre_layout=0
X1 out inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0 rfmode=1
X2 tail inp out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X3 out inp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X4 tail inp out vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X5 vdd inn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 tail inn vdd vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 vdd inn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u pre_layout=0
X9 tail bias vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X10 vss bias tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X11 out out vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X12 vdd out out vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X13 vdd vdd vdd vdd sg13_lv_pmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.5u pre_layout=0
X14 bias vdd vss rppd l=10u w=0.5u
X15 out vss cap_cmim l=10u w=10u
Cw0 inp out 1.2e-15
Cw1 inp tail 3.4e-15
Cw2 out tail
+ 5.6e-15
Cw3 out vdd 2.2e-15
Cw4 tail vss 8.1e-15
Rfloat0 net_3_1_2 0 1e15
.ends pair
