v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current steering cascodes} -600 -520 0 0 0.5 0.5 {}
T {Unit 12 um / 0.3 um, 4 fingers, 0.75 mA
L=0.3 um for output resistance
Load device left, dump device right} -300 -520 0 0 0.3 0.3 {}
T {Fixed leg
load on, dump off
equal loading of casc} -400 -400 0 0 0.3 0.3 {}
T {Leg 1 (gl0, gd0)} 0 -400 0 0 0.3 0.3 {}
T {Leg 2 (gl1, gd1)
two units} 400 -400 0 0 0.3 0.3 {}
T {Leg 4 (gl2, gd2)
four units} 800 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=casc}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vdd_dump}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vcas}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=gl0}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=gd0}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=gl1}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=gd1}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=gl2}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=gd2}
C {devices/iopin.sym} -600 -100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=Mlf
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l3 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -280 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -240 0 0 {name=Mdf
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l5 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} -140 -240 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -210 0 1 {name=l7 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -100 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=Ml0
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l10 sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l11 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 0 0 {name=Md0
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l13 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l14 sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l15 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=Ml1a
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l18 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l19 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=Md1a
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l21 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l22 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l23 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=Ml1b
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l26 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l27 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -80 0 0 {name=Md1b
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l29 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l30 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l31 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -240 0 0 {name=Ml2a
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l34 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l35 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -240 0 0 {name=Md2a
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l37 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l38 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l39 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=Ml2b
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l42 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l43 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -80 0 0 {name=Md2b
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l45 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l46 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l47 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=Ml2c
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 50 0 1 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 80 0 0 {name=l50 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 110 0 1 {name=l51 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 80 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 80 0 0 {name=Md2c
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l53 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l54 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 110 0 1 {name=l55 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 80 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=Ml2d
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 210 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 240 0 0 {name=l58 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 270 0 1 {name=l59 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 240 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=Md2d
l=0.3u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l61 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l62 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l63 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 240 0 1 {name=l64 sig_type=std_logic lab=vss}
