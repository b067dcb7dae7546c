v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -600 -600 0 0 0.5 0.5 {}
T {M1 replica, one finger (1/60)
100 uA, drain held by
a cascode replica as casc} -300 -520 0 0 0.3 0.3 {}
T {Replica copy into
the pmos mirror} 150 -520 0 0 0.3 0.3 {}
T {Cascode replica at unit density
over Rc, casc near 100 uA * Rc} 450 -520 0 0 0.3 0.3 {}
T {Buffer sink bias
100 uA} 800 -520 0 0 0.3 0.3 {}
T {Bias line decoupling} 1050 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -600 -370 0 0 {name=p2 lab=vg}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=vcas}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -140 0 0 {name=Mrep
l=0.13u
w=2.667u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l1 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -220 -140 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -260 0 0 {name=Mrc
l=0.3u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -290 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -220 -260 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l7 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -180 -260 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -40 -200 0 0 {name=Rvg
w=0.5u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -40 -230 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -40 -170 0 1 {name=l10 sig_type=std_logic lab=vg}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=Mm1
l=0.13u
w=2.667u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=Mmc
l=0.3u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l15 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l16 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l17 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=Mp1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l19 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l20 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -380 0 0 {name=Mp2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l23 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l24 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=Mcr
l=0.3u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l27 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l28 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l29 sig_type=std_logic lab=nrr}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 -140 0 0 {name=Rc
w=0.5u
l=5.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l31 sig_type=std_logic lab=nrr}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=Mp3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l34 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=Mbn
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -360 0 0 {name=Cvg
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -390 0 1 {name=l41 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 -360 0 0 {name=Cvcas
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l43 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 -360 0 0 {name=Cvbn
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -390 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l46 sig_type=std_logic lab=vss}
