v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower output buffer} -600 -520 0 0 0.5 0.5 {}
T {Follower, gm near 40 mS at 3 mA
into 300 fF || 2 kohm} -300 -460 0 0 0.3 0.3 {}
T {Sink, 30 times Mbn in lna_bias
L=0.5 um for output resistance} -300 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=out}
C {devices/opin.sym} -600 -370 0 0 {name=p2 lab=rfout}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=Msf
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=Msink
l=0.5u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l5 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l8 sig_type=std_logic lab=vss}
