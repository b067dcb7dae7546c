** hand-written schematic netlist of a differential pair
.subckt pair inp inn out tail bias vdd vss
*.PININFO inp:I inn:I out:O tail:B bias:I vdd:B vss:B
XM1a out inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
XM1b out inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 rfmode=1
XM2 vdd inn tail vss sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XMt tail bias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMp out out vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XR1 bias vdd vss rppd w=0.5u l=10u m=1 b=0
XC1 out vss cap_cmim w=10u l=10u m=1
.ends
