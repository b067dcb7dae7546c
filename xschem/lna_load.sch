v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank load and supply decoupling} -600 -520 0 0 0.5 0.5 {}
T {Tunes Ld = 3.7 nH to 2140 MHz
with drain, buffer and wiring C} -300 -420 0 0 0.3 0.3 {}
T {Loaded Q near 3.5
top gain near 18.8 dB} 0 -420 0 0 0.3 0.3 {}
T {Supply decoupling, 5.4 pF
Rdec damps the bond wire} 300 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=Ct
model=cap_cmim
w=28.5u
l=28.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -230 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -200 -170 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=Rp
w=2u
l=1.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 -240 0 0 {name=Cdec
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l6 sig_type=std_logic lab=dmp}
C {sg13g2_pr/rsil.sym} 400 -120 0 0 {name=Rdec
w=2u
l=1u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l7 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 400 -90 0 1 {name=l8 sig_type=std_logic lab=vss}
