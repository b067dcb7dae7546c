* Cells of the loop bench tests
.subckt lna_buf out rfout vbn en vdd vss
XMbn rfout vbn vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends lna_buf

.subckt lna_bias ibias en vg vq vbn vdd vss
XMrc nd vq nr vss sg13_lv_nmos w=14.4u l=0.3u ng=4 m=1
XMrepa nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepb nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepc nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepd nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepe nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepf nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMrepg nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmreph nr
+ vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMh2 vg h vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
XCff nd vg cap_cmim w=30u l=30u m=1
XMbf nb vq x vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
XMbn x vbn vss vss sg13_lv_nmos w=15.6u l=0.5u ng=4 m=1
XMcg2 vbn vcg nb nb sg13_lv_pmos w=12u l=1u ng=3 m=1
XCff2 nb vbn cap_cmim w=26u l=26u m=1
.ends lna_bias

.subckt lna_input rfg src casc vg vss
XM1a casc g1 src vss sg13_lv_nmos w=20u l=0.13u ng=10 m=1
.ends lna_input
