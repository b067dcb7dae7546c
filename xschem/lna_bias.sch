v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop-free replica bias} -600 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -600 30 0 0 {name=p2 lab=vg}
C {devices/ipin.sym} -600 60 0 0 {name=p3 lab=vq}
C {devices/opin.sym} -600 90 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -600 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=Mref
l=4u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l_Mref_d sig_type=std_logic lab=yref}
C {devices/lab_pin.sym} -220 0 0 0 {name=l_Mref_g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -180 30 0 1 {name=l_Mref_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 0 0 1 {name=l_Mref_b sig_type=std_logic lab=vss}
T {Bench-current reference,
long for low output conductance} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=Mrc2
l=0.5u
w=128u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l_Mrc2_d sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 40 0 0 0 {name=l_Mrc2_g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 30 0 1 {name=l_Mrc2_s sig_type=std_logic lab=yref}
C {devices/lab_pin.sym} 80 0 0 1 {name=l_Mrc2_b sig_type=std_logic lab=vss}
T {Self-cascode: holds the reference
drain where Mnc holds the copy's} 100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=Mnp
l=4u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l_Mnp_d sig_type=std_logic lab=vnp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_Mnp_g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 340 30 0 1 {name=l_Mnp_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l_Mnp_b sig_type=std_logic lab=vss}
T {1:1 copy into the PMOS diode} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=Mnc
l=0.5u
w=128u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l_Mnc_d sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 560 0 0 0 {name=l_Mnc_g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 600 30 0 1 {name=l_Mnc_s sig_type=std_logic lab=vnp}
C {devices/lab_pin.sym} 600 0 0 1 {name=l_Mnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mpd
l=2u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_Mpd_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_Mpd_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_Mpd_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_Mpd_b sig_type=std_logic lab=vdd}
T {PMOS diode, 100 uA,
wide for low Vdsat} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=Rpd
w=0.5u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l_Rpd_p sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l_Rpd_m sig_type=std_logic lab=vp}
T {Drops the diode drain by 0.2 V
to the copies' drain voltage} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=Mprep
l=2u
w=1530u
ng=153
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 230 0 1 {name=l_Mprep_d sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -220 200 0 0 {name=l_Mprep_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -180 170 0 1 {name=l_Mprep_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 200 0 1 {name=l_Mprep_b sig_type=std_logic lab=vdd}
T {6.4x: 0.64 mA into the replica,
sets M1 near 6 mA at every corner} -160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=Mrc
l=0.3u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 170 0 1 {name=l_Mrc_d sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 40 200 0 0 {name=l_Mrc_g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 80 230 0 1 {name=l_Mrc_s sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 80 200 0 1 {name=l_Mrc_b sig_type=std_logic lab=vss}
T {Replica cascode at the units'
density, gate on vq like the units} 100 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R1
w=0.5u
l=58u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l_R1_p sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 230 0 1 {name=l_R1_m sig_type=std_logic lab=vg}
T {Level shift keeps Mrc saturated,
30 kohm times the bleed} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=Mbl
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 170 0 1 {name=l_Mbl_d sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 560 200 0 0 {name=l_Mbl_g sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 600 230 0 1 {name=l_Mbl_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 200 0 1 {name=l_Mbl_b sig_type=std_logic lab=vss}
T {Bleed grows with vq, so nd
follows vdd: 3 to 10 uA} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Cff
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 170 0 1 {name=l_Cff_p sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 840 230 0 1 {name=l_Cff_m sig_type=std_logic lab=vg}
T {Bypasses R1 so the
diode loop has one pole} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=Mrepa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 370 0 1 {name=l_Mrepa_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -220 400 0 0 {name=l_Mrepa_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -180 430 0 1 {name=l_Mrepa_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 400 0 1 {name=l_Mrepa_b sig_type=std_logic lab=vss}
T {M1 replica, 1/10, one finger an
instance so that length draws average} -160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 400 0 0 {name=Mrepb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 370 0 1 {name=l_Mrepb_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 40 400 0 0 {name=l_Mrepb_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 80 430 0 1 {name=l_Mrepb_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 400 0 1 {name=l_Mrepb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=Mrepc
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 370 0 1 {name=l_Mrepc_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 300 400 0 0 {name=l_Mrepc_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 340 430 0 1 {name=l_Mrepc_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 400 0 1 {name=l_Mrepc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=Mrepd
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 370 0 1 {name=l_Mrepd_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 560 400 0 0 {name=l_Mrepd_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 600 430 0 1 {name=l_Mrepd_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 400 0 1 {name=l_Mrepd_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=Mrepe
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 370 0 1 {name=l_Mrepe_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_Mrepe_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 860 430 0 1 {name=l_Mrepe_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 400 0 1 {name=l_Mrepe_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=Mrepf
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l_Mrepf_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l_Mrepf_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l_Mrepf_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l_Mrepf_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=Mrepg
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l_Mrepg_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l_Mrepg_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l_Mrepg_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l_Mrepg_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 400 0 0 {name=Mreph
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l_Mreph_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l_Mreph_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1640 430 0 1 {name=l_Mreph_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l_Mreph_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 600 0 0 {name=Rd1
w=0.5u
l=170u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -200 570 0 1 {name=l_Rd1_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} -200 630 0 1 {name=l_Rd1_m sig_type=std_logic lab=vbl}
T {Divider sets the bleed gate
at 0.575 vq, 5 uA} -160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 600 0 0 {name=Rd2
w=0.5u
l=230u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 60 570 0 1 {name=l_Rd2_p sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 60 630 0 1 {name=l_Rd2_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=Cnd
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 570 0 1 {name=l_Cnd_p sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 630 0 1 {name=l_Cnd_m sig_type=std_logic lab=vss}
T {Dominant pole of the diode loop} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 600 0 0 {name=Cvbl
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=l_Cvbl_p sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 580 630 0 1 {name=l_Cvbl_m sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=Mpbn
l=2u
w=480u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 830 0 1 {name=l_Mpbn_d sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -220 800 0 0 {name=l_Mpbn_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -180 770 0 1 {name=l_Mpbn_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 800 0 1 {name=l_Mpbn_b sig_type=std_logic lab=vdd}
T {0.2 mA sink reference} -160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 800 0 0 {name=Mbf
l=0.13u
w=13.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 770 0 1 {name=l_Mbf_d sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 40 800 0 0 {name=l_Mbf_g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 80 830 0 1 {name=l_Mbf_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 800 0 1 {name=l_Mbf_b sig_type=std_logic lab=vss}
T {Follower replica at its density:
holds x at the rfout level} 100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 800 0 0 {name=Mbn
l=0.5u
w=15.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 770 0 1 {name=l_Mbn_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 800 0 0 {name=l_Mbn_g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 830 0 1 {name=l_Mbn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 800 0 1 {name=l_Mbn_b sig_type=std_logic lab=vss}
T {Sink reference, 1/12.8 of Msink} 360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 800 0 0 {name=R3
w=0.5u
l=135u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 580 770 0 1 {name=l_R3_p sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 830 0 1 {name=l_R3_m sig_type=std_logic lab=vbn}
T {Level shift keeps Mbf saturated} 620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=Mbl2
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 770 0 1 {name=l_Mbl2_d sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 800 0 0 {name=l_Mbl2_g sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 860 830 0 1 {name=l_Mbl2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 800 0 1 {name=l_Mbl2_b sig_type=std_logic lab=vss}
T {Second bleed, as Mbl} 880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 800 0 0 {name=Cvbn
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l_Cvbn_p sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l_Cvbn_m sig_type=std_logic lab=vss}
T {Bias line decoupling} 1140 740 0 0 0.2 0.2 {}
