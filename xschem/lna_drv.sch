v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode gate drivers} -600 -520 0 0 0.5 0.5 {}
T {Input inverter
on vdd} -300 -480 0 0 0.3 0.3 {}
T {Load gate driver on vcas
strong pull-up, weak pull-down
make before break} 0 -480 0 0 0.3 0.3 {}
T {Dump gate driver on vcas
same sizes} 300 -480 0 0 0.3 0.3 {}
T {Gate line decoupling
0.6 pF, AC ground} 600 -480 0 0 0.3 0.3 {}
T {Pin 0} -460 -330 0 0 0.3 0.3 {}
T {Pin 1} -460 -30 0 0 0.3 0.3 {}
T {Pin 2} -460 270 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=gc0}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=gc1}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=gc2}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=gl0}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=gd0}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=gl1}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=gd1}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=gl2}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=gd2}
C {devices/iopin.sym} -600 -130 0 0 {name=p10 lab=vcas}
C {devices/iopin.sym} -600 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 -70 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -190 0 0 {name=Mn0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l1 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} -220 -190 0 0 {name=l2 sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=Mp0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l5 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l6 sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -190 0 0 {name=Mnl0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l9 sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l10 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=Mpl0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l13 sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l14 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l15 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -190 0 0 {name=Mnd0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l17 sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 380 -190 0 0 {name=l18 sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Mpd0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l21 sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l23 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=Cl0
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l25 sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 -250 0 0 {name=Cd0
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l27 sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 110 0 0 {name=Mn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 80 0 1 {name=l29 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -220 110 0 0 {name=l30 sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} -180 140 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 110 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=Mp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 30 0 1 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -220 0 0 0 {name=l34 sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 110 0 0 {name=Mnl1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 80 0 1 {name=l37 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 80 110 0 0 {name=l38 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 140 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 110 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=Mpl1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 30 0 1 {name=l41 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l42 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l43 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 120 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 110 0 0 {name=Mnd1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 80 0 1 {name=l45 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 380 110 0 0 {name=l46 sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} 420 140 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 110 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mpd1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l49 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l50 sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l51 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 700 50 0 0 {name=Cl1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 20 0 1 {name=l53 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 700 80 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 50 0 0 {name=Cd1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 20 0 1 {name=l55 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 820 80 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 410 0 0 {name=Mn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 380 0 1 {name=l57 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -220 410 0 0 {name=l58 sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} -180 440 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 410 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=Mp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 330 0 1 {name=l61 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -220 300 0 0 {name=l62 sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} -180 270 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 300 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 410 0 0 {name=Mnl2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 380 0 1 {name=l65 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 80 410 0 0 {name=l66 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 440 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 410 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=Mpl2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 330 0 1 {name=l69 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 80 300 0 0 {name=l70 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 270 0 1 {name=l71 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 120 300 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 410 0 0 {name=Mnd2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 380 0 1 {name=l73 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 380 410 0 0 {name=l74 sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} 420 440 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 410 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mpd2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 330 0 1 {name=l77 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l78 sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} 420 270 0 1 {name=l79 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 700 350 0 0 {name=Cl2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 320 0 1 {name=l81 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 700 380 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 820 350 0 0 {name=Cd2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 320 0 1 {name=l83 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 820 380 0 1 {name=l84 sig_type=std_logic lab=vss}
