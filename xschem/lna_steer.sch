v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current steering cascodes} -600 -520 0 0 0.5 0.5 {}
T {Unit of 18 um / 0.3 um at 0.75 mA, drawn as two
half devices of 9 um / 0.3 um, 2 fingers each,
so that every leg has its centroid at the array centre
18 um keeps VGS near 0.7 V at ss_hot, so casc leaves
M1 0.1 V above its Vdsat; 0.5 um units lost range to
their drain-source feedthrough at code 0
Load device left, dump device right} -300 -560 0 0 0.3 0.3 {}
T {Fixed leg, 1 unit
load on at vq, dump off
equal loading of casc} -400 -400 0 0 0.3 0.3 {}
T {Leg 1 (gl0, gd0)
1 unit} 0 -400 0 0 0.3 0.3 {}
T {Leg 2 (gl1, gd1)
2 units} 400 -400 0 0 0.3 0.3 {}
T {Leg 4 (gl2, gd2)
4 units} 800 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=casc}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vdd_dump}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vq}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=gl0}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=gd0}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=gl1}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=gd1}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=gl2}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=gd2}
C {devices/iopin.sym} -600 -100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=Mlf_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l2 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l3 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -280 -240 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -240 0 0 {name=Mdf_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l5 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} -140 -240 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -210 0 1 {name=l7 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -100 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 0 {name=Mlf_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -320 -140 0 0 {name=l10 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l11 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -140 0 0 {name=Mdf_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -170 0 1 {name=l13 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} -140 -140 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 -110 0 1 {name=l15 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -100 -140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=Ml0_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l18 sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l19 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 0 0 {name=Md0_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l21 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l22 sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 300 -210 0 1 {name=l23 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -140 0 0 {name=Ml0_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 -140 0 0 {name=l26 sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l27 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -140 0 0 {name=Md0_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l29 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 260 -140 0 0 {name=l30 sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 300 -110 0 1 {name=l31 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=Ml1_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l34 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l35 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=Md1_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l37 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l38 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l39 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=Ml1_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l42 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l43 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -140 0 0 {name=Md1_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l45 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l46 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l47 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 700 -140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=Ml1_3
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l50 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l51 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -40 0 0 {name=Md1_3
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l53 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l54 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l55 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Ml1_4
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 30 0 1 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 60 0 0 {name=l58 sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 520 90 0 1 {name=l59 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 520 60 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 60 0 0 {name=Md1_4
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 30 0 1 {name=l61 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 660 60 0 0 {name=l62 sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 700 90 0 1 {name=l63 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 700 60 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -240 0 0 {name=Ml2_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l66 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l67 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -240 0 0 {name=Md2_1
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l69 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l70 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l71 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -140 0 0 {name=Ml2_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l74 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l75 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -140 0 0 {name=Md2_2
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l77 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l78 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l79 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 -140 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=Ml2_3
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l82 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l83 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -40 0 0 {name=Md2_3
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l85 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=l86 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 -10 0 1 {name=l87 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 -40 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=Ml2_4
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 30 0 1 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 60 0 0 {name=l90 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 90 0 1 {name=l91 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 60 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 60 0 0 {name=Md2_4
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l93 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l94 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 90 0 1 {name=l95 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=Ml2_5
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 130 0 1 {name=l97 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 160 0 0 {name=l98 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 190 0 1 {name=l99 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 160 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=Md2_5
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l101 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l102 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l103 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 160 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=Ml2_6
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 0 1 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 260 0 0 {name=l106 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 290 0 1 {name=l107 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 260 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=Md2_6
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l109 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l110 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l111 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=Ml2_7
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 330 0 1 {name=l113 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 360 0 0 {name=l114 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 390 0 1 {name=l115 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 360 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 360 0 0 {name=Md2_7
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l117 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l118 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l119 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=Ml2_8
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 430 0 1 {name=l121 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 460 0 0 {name=l122 sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 920 490 0 1 {name=l123 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 920 460 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 460 0 0 {name=Md2_8
l=0.3u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l125 sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l126 sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l127 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1100 460 0 1 {name=l128 sig_type=std_logic lab=vss}
