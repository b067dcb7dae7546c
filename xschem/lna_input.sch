v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-source input device} -600 -520 0 0 0.5 0.5 {}
T {M1a to M1h: 8 x 20 um / 0.13 um, 10 fingers of 2 um
gm near 45 mS at 6 mA in all
own gate feed each, since rfmode=1 adds
about 40 ohm of gate R per instance} -300 -460 0 0 0.3 0.3 {}
T {Extra Cgs for 50 ohm match
with Ls, Lg and a Q=10 coil; kept small,
since more Cex lowers the input Q and raises NF} 900 -460 0 0 0.3 0.3 {}
T {DC block, 2.4 pF
near 30 ohm at 2.14 GHz} 1200 -460 0 0 0.3 0.3 {}
T {Gate bias feed, 10 kohm
noise below 0.1 dB} 1500 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=rfg}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=casc}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vg}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 -200 0 0 {name=M1a
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -60 -200 0 0 {name=M1b
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -230 0 1 {name=l5 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l6 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -40 -170 0 1 {name=l7 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} -40 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 80 -200 0 0 {name=M1c
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l9 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l10 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l11 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 220 -200 0 0 {name=M1d
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l13 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l14 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 240 -170 0 1 {name=l15 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 360 -200 0 0 {name=M1e
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l17 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l18 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l19 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 -200 0 0 {name=M1f
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 640 -200 0 0 {name=M1g
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l25 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l26 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l27 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 660 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 780 -200 0 0 {name=M1h
l=0.13u
w=20u
ng=10
m=1
rfmode=1
lvs_model=rfnmos
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l29 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l30 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l31 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=Cex
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l33 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l34 sig_type=std_logic lab=src}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=Cdc
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l35 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l36 sig_type=std_logic lab=rfg}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=Rb
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l37 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l38 sig_type=std_logic lab=vg}
