* Flat core of the loop bench tests
.subckt kaolna_core rfg src out rfout gc0 gc1 gc2 en ibias vdd vdd_dump vss
Xbuf.XMsink rfout vbn vss vss sg13_lv_nmos w=230u l=0.5u ng=40 m=1
Xbias.XMrc xbias_nd vq xbias_nr vss sg13_lv_nmos w=14.4u l=0.3u ng=4 m=1
Xbias.XMrepa xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbias.XMrepb xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbias.XMrepc xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbias.XMrepd xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbias.XMrepe xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbias.XMrepf xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbias.XMrepg xbias_nr vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xbias.xmreph xbias_nr
+ vg vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbias.XMh2 vg xbias_h vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=1
X12 xbias_nd vg cap_cmim l=30u w=30u
Xbias.XMbf xbias_nb vq xbias_x vss sg13_lv_nmos w=16u l=0.13u ng=2 m=1
Xbias.XMbn xbias_x vbn vss vss sg13_lv_nmos w=15.6u l=0.5u ng=4 m=1
Xbias.XMcg2 vbn xbias_vcg xbias_nb xbias_nb sg13_lv_pmos w=12u l=1u ng=3 m=1
X13 xbias_nb vbn cap_cmim l=26u w=26u
C4 vg vss 2.1f
Xinput.XM1a casc xinput_g1 src vss sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
Xesdoutup vdd out vss diodevdd_2kv
.ends kaolna_core
