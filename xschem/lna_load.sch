v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank load and supply decoupling} -600 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -600 30 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -600 60 0 0 {name=p3 lab=vdd_dump}
C {devices/iopin.sym} -600 90 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Ct
model=cap_cmim
w=27.4u
l=27.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -30 0 1 {name=l_Ct_p sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -200 30 0 1 {name=l_Ct_m sig_type=std_logic lab=vdd}
T {Tunes Ld = 3.7 nH to 2140 MHz} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=Rp
w=2u
l=0.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_Rp_p sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_Rp_m sig_type=std_logic lab=vdd}
T {Damps the tank to about 19 dB of top gain,
which buys IIP3} 100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=Cdec1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_Cdec1_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_Cdec1_m sig_type=std_logic lab=dmp}
T {37 pF: resonates with the
1 nH bond wire at 0.83 GHz} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 0 0 0 {name=Cdec2
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l_Cdec2_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 30 0 1 {name=l_Cdec2_m sig_type=std_logic lab=dmp}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=Cdec3
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l_Cdec3_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 30 0 1 {name=l_Cdec3_m sig_type=std_logic lab=dmp}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Cdec4
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l_Cdec4_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l_Cdec4_m sig_type=std_logic lab=dmp}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=Cdec5
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l_Cdec5_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l_Cdec5_m sig_type=std_logic lab=dmp}
C {sg13g2_pr/rsil.sym} 1620 0 0 0 {name=Rdec
w=3u
l=1u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_Rdec_p sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_Rdec_m sig_type=std_logic lab=vss}
T {5 ohm damps that resonance} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 0 0 0 {name=Cdump1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l_Cdump1_p sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l_Cdump1_m sig_type=std_logic lab=ddmp}
T {15 pF holds the dump drains at AC ground
above the bond-wire resonance (1.3 GHz)} 1920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 0 0 0 {name=Cdump2
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l_Cdump2_p sig_type=std_logic lab=vdd_dump}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l_Cdump2_m sig_type=std_logic lab=ddmp}
C {sg13g2_pr/rsil.sym} 2400 0 0 0 {name=Rdump
w=3u
l=1u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l_Rdump_p sig_type=std_logic lab=ddmp}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l_Rdump_m sig_type=std_logic lab=vss}
T {damps it} 2440 -60 0 0 0.2 0.2 {}
