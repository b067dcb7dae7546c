v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias with a drain loop} -600 -200 0 0 0.5 0.5 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=Mrc
l=0.3u
w=14.4u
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
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Cff
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 170 0 1 {name=l_Cff_p sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 840 230 0 1 {name=l_Cff_m sig_type=std_logic lab=vg}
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
w=21.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 770 0 1 {name=l_Mbf_d sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 40 800 0 0 {name=l_Mbf_g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 80 830 0 1 {name=l_Mbf_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 800 0 1 {name=l_Mbf_b sig_type=std_logic lab=vss}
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
T {6.4x the diode: the replica's
current and the excess into vg} -160 140 0 0 0.2 0.2 {}
T {High-frequency diode path,
keeps the loop stable} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=Mcg1
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 230 0 1 {name=l_Mcg1_d sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 300 200 0 0 {name=l_Mcg1_g sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 340 170 0 1 {name=l_Mcg1_s sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 340 200 0 1 {name=l_Mcg1_b sig_type=std_logic lab=nd}
T {Holds nd a |VGS| above vcg,
bulk in its own n-well} 360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 200 0 0 {name=Rg1
w=0.5u
l=75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 580 170 0 1 {name=l_Rg1_p sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 580 230 0 1 {name=l_Rg1_m sig_type=std_logic lab=vss}
T {About 17 uA out of
the replica loop} 620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=Cvg
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l_Cvg_p sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l_Cvg_m sig_type=std_logic lab=vss}
T {Moved from nd to vg
with the new loop} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 600 0 0 {name=Mpr
l=2u
w=24u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 630 0 1 {name=l_Mpr_d sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} -220 600 0 0 {name=l_Mpr_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -180 570 0 1 {name=l_Mpr_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 600 0 1 {name=l_Mpr_b sig_type=std_logic lab=vdd}
T {A tenth of Mpd: 10 uA,
flat over temperature} -160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 600 0 0 {name=Mnd
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 570 0 1 {name=l_Mnd_d sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 40 600 0 0 {name=l_Mnd_g sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 80 630 0 1 {name=l_Mnd_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 600 0 1 {name=l_Mnd_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=Mnr
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 570 0 1 {name=l_Mnr_d sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 300 600 0 0 {name=l_Mnr_g sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 340 630 0 1 {name=l_Mnr_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l_Mnr_b sig_type=std_logic lab=vss}
T {Low density, so Mnr keeps
saturation at vcg near 0.3 V} 100 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 600 0 0 {name=Rs
w=0.5u
l=42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 580 570 0 1 {name=l_Rs_p sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 580 630 0 1 {name=l_Rs_m sig_type=std_logic lab=va}
T {0.25 V below vq at 10 uA} 620 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=Md
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 630 0 1 {name=l_Md_d sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 820 600 0 0 {name=l_Md_g sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 860 570 0 1 {name=l_Md_s sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 860 600 0 1 {name=l_Md_b sig_type=std_logic lab=va}
T {Sets vcg near Mcg1's current density,
bulk in its own n-well} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 600 0 0 {name=Cvcg
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l_Cvcg_p sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l_Cvcg_m sig_type=std_logic lab=vss}
T {vcg decoupling} 1140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 800 0 0 {name=Rg2
w=0.5u
l=200u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 580 770 0 1 {name=l_Rg2_p sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 830 0 1 {name=l_Rg2_m sig_type=std_logic lab=vss}
T {Turns Mcg2's current into vbn} 620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=Mcg2
l=0.5u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 830 0 1 {name=l_Mcg2_d sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 800 0 0 {name=l_Mcg2_g sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 860 770 0 1 {name=l_Mcg2_s sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 860 800 0 1 {name=l_Mcg2_b sig_type=std_logic lab=nb}
T {Denser than Md, so nb
sits higher at ff_hot} 880 740 0 0 0.2 0.2 {}
T {Follower replica at its density:
21.3 um at 0.2 mA as 320 um at 3 mA} 100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 800 0 0 {name=Rx
w=0.5u
l=45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1360 770 0 1 {name=l_Rx_p sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1360 830 0 1 {name=l_Rx_m sig_type=std_logic lab=vss}
T {Load replica, 15 times the mixer's 2 kohm,
so Mbn carries the follower's load share and
the follower current no longer tracks rfout} 1400 740 0 0 0.2 0.2 {}
