v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-source input device} -600 -520 0 0 0.5 0.5 {}
T {gm near 45 mS at 6 mA
60 fingers of 2.67 um
rfmode=1 for gate R and NQS} -300 -420 0 0 0.3 0.3 {}
T {Extra Cgs for 50 ohm match
with Ls, Lg and a Q=10 coil} 0 -420 0 0 0.3 0.3 {}
T {DC block, 2.4 pF
near 30 ohm at 2.14 GHz} 300 -420 0 0 0.3 0.3 {}
T {Gate bias feed, 10 kohm
noise below 0.1 dB} 600 -420 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=rfg}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=casc}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vg}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 -200 0 0 {name=M1
l=0.13u
w=160u
ng=60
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
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=Cex
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l5 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l6 sig_type=std_logic lab=src}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=Cdc
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l7 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l8 sig_type=std_logic lab=rfg}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=Rb
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l9 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l10 sig_type=std_logic lab=vg}
