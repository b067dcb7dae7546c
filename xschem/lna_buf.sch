v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower output buffer} -600 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=out}
C {devices/opin.sym} -600 30 0 0 {name=p2 lab=rfout}
C {devices/ipin.sym} -600 60 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -600 90 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -600 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=Msw
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 30 0 1 {name=l_Msw_d sig_type=std_logic lab=dsf}
C {devices/lab_pin.sym} -220 0 0 0 {name=l_Msw_g sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l_Msw_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 0 0 1 {name=l_Msw_b sig_type=std_logic lab=vdd}
T {Cuts the follower in standby, 20 mV at 3 mA} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=Msf
l=0.13u
w=320u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l_Msf_d sig_type=std_logic lab=dsf}
C {devices/lab_pin.sym} 40 0 0 0 {name=l_Msf_g sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 30 0 1 {name=l_Msf_s sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 80 0 0 1 {name=l_Msf_b sig_type=std_logic lab=vss}
T {Follower, wide so rfout stays
above 0.4 V at ss_cold} 100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=Msink
l=0.5u
w=230u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l_Msink_d sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_Msink_g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 30 0 1 {name=l_Msink_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l_Msink_b sig_type=std_logic lab=vss}
T {Sink, 15 times the bias cell's reference} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=Min
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l_Min_d sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 560 0 0 0 {name=l_Min_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 600 30 0 1 {name=l_Min_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 1 {name=l_Min_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mip
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_Mip_d sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_Mip_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_Mip_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_Mip_b sig_type=std_logic lab=vdd}
