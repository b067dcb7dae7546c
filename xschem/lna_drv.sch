v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode gate drivers} -600 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=gc0}
C {devices/ipin.sym} -600 30 0 0 {name=p2 lab=gc1}
C {devices/ipin.sym} -600 60 0 0 {name=p3 lab=gc2}
C {devices/opin.sym} -600 90 0 0 {name=p4 lab=gl0}
C {devices/opin.sym} -600 120 0 0 {name=p5 lab=gd0}
C {devices/opin.sym} -600 150 0 0 {name=p6 lab=gl1}
C {devices/opin.sym} -600 180 0 0 {name=p7 lab=gd1}
C {devices/opin.sym} -600 210 0 0 {name=p8 lab=gl2}
C {devices/opin.sym} -600 240 0 0 {name=p9 lab=gd2}
C {devices/opin.sym} -600 270 0 0 {name=p10 lab=vq}
C {devices/iopin.sym} -600 300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 330 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=Rq
w=2u
l=0.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -200 -30 0 1 {name=l_Rq_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 30 0 1 {name=l_Rq_m sig_type=std_logic lab=vq}
T {Quiet supply: 70 ohm into 88 pF,
recovers a line charge in 6 ns} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=Cq1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_Cq1_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_Cq1_m sig_type=std_logic lab=vss}
T {Over eight times a line cap} 100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=Cq2
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_Cq2_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_Cq2_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 0 0 0 {name=Cq3
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l_Cq3_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 580 30 0 1 {name=l_Cq3_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=Cq4
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l_Cq4_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 840 30 0 1 {name=l_Cq4_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Cq5
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l_Cq5_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l_Cq5_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=Cq6
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l_Cq6_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l_Cq6_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=Cq7
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_Cq7_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_Cq7_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 0 0 0 {name=Cq8
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l_Cq8_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l_Cq8_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2140 0 0 0 {name=Cq9
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l_Cq9_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l_Cq9_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=Cq10
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l_Cq10_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l_Cq10_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2660 0 0 0 {name=Cq11
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l_Cq11_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l_Cq11_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2920 0 0 0 {name=Cq12
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l_Cq12_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l_Cq12_m sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=Mxn0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 170 0 1 {name=l_Mxn0_d sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} -220 200 0 0 {name=l_Mxn0_g sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} -180 230 0 1 {name=l_Mxn0_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 200 0 1 {name=l_Mxn0_b sig_type=std_logic lab=vss}
T {Pin inverter, depth one} -160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 200 0 0 {name=Mxp0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 230 0 1 {name=l_Mxp0_d sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 40 200 0 0 {name=l_Mxp0_g sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} 80 170 0 1 {name=l_Mxp0_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 200 0 1 {name=l_Mxp0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=Mtn0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 170 0 1 {name=l_Mtn0_d sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} 300 200 0 0 {name=l_Mtn0_g sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 230 0 1 {name=l_Mtn0_s sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 340 200 0 1 {name=l_Mtn0_b sig_type=std_logic lab=vss}
T {Always-on pass gate, also depth one,
so both lines see the same delay} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 200 0 0 {name=Mtp0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 230 0 1 {name=l_Mtp0_d sig_type=std_logic lab=gc0}
C {devices/lab_pin.sym} 560 200 0 0 {name=l_Mtp0_g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 170 0 1 {name=l_Mtp0_s sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 600 200 0 1 {name=l_Mtp0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=Mla0
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 230 0 1 {name=l_Mla0_d sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_Mla0_g sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 860 170 0 1 {name=l_Mla0_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 860 200 0 1 {name=l_Mla0_b sig_type=std_logic lab=vdd}
T {NAND pull-ups on vq, strong,
so the new path turns on first} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=Mlb0
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l_Mlb0_d sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l_Mlb0_g sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l_Mlb0_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l_Mlb0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 0 {name=Mln0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l_Mln0_d sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l_Mln0_g sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l_Mln0_s sig_type=std_logic lab=nl0}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l_Mln0_b sig_type=std_logic lab=vss}
T {Weak pull-down waits for the
other line (gd) to rise} 1400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 200 0 0 {name=Mlf0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 170 0 1 {name=l_Mlf0_d sig_type=std_logic lab=nl0}
C {devices/lab_pin.sym} 1600 200 0 0 {name=l_Mlf0_g sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 1640 230 0 1 {name=l_Mlf0_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l_Mlf0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 200 0 0 {name=Mda0
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l_Mda0_d sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l_Mda0_g sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l_Mda0_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l_Mda0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 200 0 0 {name=Mdb0
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 230 0 1 {name=l_Mdb0_d sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l_Mdb0_g sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 2160 170 0 1 {name=l_Mdb0_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2160 200 0 1 {name=l_Mdb0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=Mdn0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l_Mdn0_d sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l_Mdn0_g sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l_Mdn0_s sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l_Mdn0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 200 0 0 {name=Mdf0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 170 0 1 {name=l_Mdf0_d sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 2640 200 0 0 {name=l_Mdf0_g sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 2680 230 0 1 {name=l_Mdf0_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 200 0 1 {name=l_Mdf0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2920 200 0 0 {name=Cl0a
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l_Cl0a_p sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l_Cl0a_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3440 200 0 0 {name=Cl0b
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 170 0 1 {name=l_Cl0b_p sig_type=std_logic lab=gl0}
C {devices/lab_pin.sym} 3440 230 0 1 {name=l_Cl0b_m sig_type=std_logic lab=vss}
T {Two halves, 10.3 pF: 7.2 ohm at 2.14 GHz,
since one MIM may not exceed 5625 um2 (MIM.g)} 2960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3180 200 0 0 {name=Cd0a
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 170 0 1 {name=l_Cd0a_p sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 3180 230 0 1 {name=l_Cd0a_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 200 0 0 {name=Cd0b
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 170 0 1 {name=l_Cd0b_p sig_type=std_logic lab=gd0}
C {devices/lab_pin.sym} 3700 230 0 1 {name=l_Cd0b_m sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=Mxn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 370 0 1 {name=l_Mxn1_d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -220 400 0 0 {name=l_Mxn1_g sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} -180 430 0 1 {name=l_Mxn1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 400 0 1 {name=l_Mxn1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 400 0 0 {name=Mxp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 430 0 1 {name=l_Mxp1_d sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 40 400 0 0 {name=l_Mxp1_g sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} 80 370 0 1 {name=l_Mxp1_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 400 0 1 {name=l_Mxp1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=Mtn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 370 0 1 {name=l_Mtn1_d sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} 300 400 0 0 {name=l_Mtn1_g sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 430 0 1 {name=l_Mtn1_s sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 340 400 0 1 {name=l_Mtn1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 400 0 0 {name=Mtp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 430 0 1 {name=l_Mtp1_d sig_type=std_logic lab=gc1}
C {devices/lab_pin.sym} 560 400 0 0 {name=l_Mtp1_g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 370 0 1 {name=l_Mtp1_s sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 600 400 0 1 {name=l_Mtp1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=Mla1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 430 0 1 {name=l_Mla1_d sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_Mla1_g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 860 370 0 1 {name=l_Mla1_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 860 400 0 1 {name=l_Mla1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=Mlb1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l_Mlb1_d sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l_Mlb1_g sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l_Mlb1_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l_Mlb1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=Mln1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l_Mln1_d sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l_Mln1_g sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l_Mln1_s sig_type=std_logic lab=nl1}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l_Mln1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 400 0 0 {name=Mlf1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l_Mlf1_d sig_type=std_logic lab=nl1}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l_Mlf1_g sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 1640 430 0 1 {name=l_Mlf1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l_Mlf1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=Mda1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l_Mda1_d sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l_Mda1_g sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l_Mda1_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l_Mda1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 400 0 0 {name=Mdb1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 430 0 1 {name=l_Mdb1_d sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l_Mdb1_g sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 2160 370 0 1 {name=l_Mdb1_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2160 400 0 1 {name=l_Mdb1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=Mdn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l_Mdn1_d sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l_Mdn1_g sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l_Mdn1_s sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l_Mdn1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 400 0 0 {name=Mdf1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 370 0 1 {name=l_Mdf1_d sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2640 400 0 0 {name=l_Mdf1_g sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 2680 430 0 1 {name=l_Mdf1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 400 0 1 {name=l_Mdf1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2920 400 0 0 {name=Cl1a
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l_Cl1a_p sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 2920 430 0 1 {name=l_Cl1a_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3440 400 0 0 {name=Cl1b
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 370 0 1 {name=l_Cl1b_p sig_type=std_logic lab=gl1}
C {devices/lab_pin.sym} 3440 430 0 1 {name=l_Cl1b_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3180 400 0 0 {name=Cd1a
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 370 0 1 {name=l_Cd1a_p sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 3180 430 0 1 {name=l_Cd1a_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 400 0 0 {name=Cd1b
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 370 0 1 {name=l_Cd1b_p sig_type=std_logic lab=gd1}
C {devices/lab_pin.sym} 3700 430 0 1 {name=l_Cd1b_m sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=Mxn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 570 0 1 {name=l_Mxn2_d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -220 600 0 0 {name=l_Mxn2_g sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} -180 630 0 1 {name=l_Mxn2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 600 0 1 {name=l_Mxn2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 600 0 0 {name=Mxp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 630 0 1 {name=l_Mxp2_d sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 40 600 0 0 {name=l_Mxp2_g sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} 80 570 0 1 {name=l_Mxp2_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 600 0 1 {name=l_Mxp2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=Mtn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 570 0 1 {name=l_Mtn2_d sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} 300 600 0 0 {name=l_Mtn2_g sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 630 0 1 {name=l_Mtn2_s sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 340 600 0 1 {name=l_Mtn2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 600 0 0 {name=Mtp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 630 0 1 {name=l_Mtp2_d sig_type=std_logic lab=gc2}
C {devices/lab_pin.sym} 560 600 0 0 {name=l_Mtp2_g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 570 0 1 {name=l_Mtp2_s sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 600 600 0 1 {name=l_Mtp2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=Mla2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 630 0 1 {name=l_Mla2_d sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l_Mla2_g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 860 570 0 1 {name=l_Mla2_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 860 600 0 1 {name=l_Mla2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=Mlb2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l_Mlb2_d sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l_Mlb2_g sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l_Mlb2_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l_Mlb2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 600 0 0 {name=Mln2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l_Mln2_d sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l_Mln2_g sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l_Mln2_s sig_type=std_logic lab=nl2}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l_Mln2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 600 0 0 {name=Mlf2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l_Mlf2_d sig_type=std_logic lab=nl2}
C {devices/lab_pin.sym} 1600 600 0 0 {name=l_Mlf2_g sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1640 630 0 1 {name=l_Mlf2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 600 0 1 {name=l_Mlf2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=Mda2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l_Mda2_d sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l_Mda2_g sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l_Mda2_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1900 600 0 1 {name=l_Mda2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 600 0 0 {name=Mdb2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 630 0 1 {name=l_Mdb2_d sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l_Mdb2_g sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 2160 570 0 1 {name=l_Mdb2_s sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 2160 600 0 1 {name=l_Mdb2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=Mdn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l_Mdn2_d sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l_Mdn2_g sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l_Mdn2_s sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l_Mdn2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 600 0 0 {name=Mdf2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 570 0 1 {name=l_Mdf2_d sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 2640 600 0 0 {name=l_Mdf2_g sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 2680 630 0 1 {name=l_Mdf2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 600 0 1 {name=l_Mdf2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2920 600 0 0 {name=Cl2a
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l_Cl2a_p sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 2920 630 0 1 {name=l_Cl2a_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3440 600 0 0 {name=Cl2b
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 570 0 1 {name=l_Cl2b_p sig_type=std_logic lab=gl2}
C {devices/lab_pin.sym} 3440 630 0 1 {name=l_Cl2b_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3180 600 0 0 {name=Cd2a
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 570 0 1 {name=l_Cd2a_p sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 3180 630 0 1 {name=l_Cd2a_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 600 0 0 {name=Cd2b
model=cap_cmim
w=75u
l=45.2u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 570 0 1 {name=l_Cd2b_p sig_type=std_logic lab=gd2}
C {devices/lab_pin.sym} 3700 630 0 1 {name=l_Cd2b_m sig_type=std_logic lab=vss}
