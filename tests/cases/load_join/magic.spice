* lna_load, extracted by Magic
.subckt lna_load out vdd vdd_dump vss
X0 vdd dmp cap_cmim l=70u w=70u
X1 vdd dmp cap_cmim l=70u w=70u
X2 dmp vss vss rsil l=1u w=3u
X3 vdd dmp cap_cmim l=70u w=70u
X4 vdd out vss rppd l=0.8u w=2u
X5 ddmp vss vss rsil l=1u w=3u
X6 vdd dmp cap_cmim l=70u w=70u
X7 out vdd cap_cmim l=27.4u w=27.4u
X8 vdd_dump ddmp cap_cmim l=70u w=70u
X9 vdd dmp cap_cmim l=70u w=70u
X10 vdd_dump ddmp cap_cmim l=70u w=70u
Cw0 ddmp dmp 1.50709e-15
Cw1 ddmp net_252_7_4_54 1.2779e-16
Cw2 ddmp vdd_dump 1.45735e-14
Cw3 ddmp vss 8.3123e-14
Cw4 dmp net_176_5_4_54 1.2779e-16
Cw5 dmp vdd 4.03072e-14
Cw6 dmp vss 1.9877e-13
Cw7 net_176_5_4_54 vdd 6.57e-18
Cw8 net_176_5_4_54 vss 5.0841e-16
Cw9 net_252_7_4_54 vdd_dump 6.57e-18
Cw10 net_252_7_4_54 vss 5.0841e-16
Cw11 net_30_62_35_74 out 8.049e-17
Cw12 net_30_62_35_74 vdd 7.84e-17
Cw13 net_30_62_35_74 vss 2.4901e-16
Cw14 out vdd 4.89134e-15
Cw15 out vss 5.13225e-15
Cw16 vdd vdd_dump 4.32459e-15
Cw17 vdd vss 4.77106e-14
Cw18 vdd_dump vss 1.23685e-14
Rfloat0 net_176_5_4_54 0 1e15
Rfloat1 net_252_7_4_54 0 1e15
Rfloat2 net_30_62_35_74 0 1e15
.ends lna_load
