v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias with folded drain loops and standby} -600 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -600 30 0 0 {name=p2 lab=en}
C {devices/opin.sym} -600 60 0 0 {name=p3 lab=vg}
C {devices/ipin.sym} -600 90 0 0 {name=p4 lab=vq}
C {devices/opin.sym} -600 120 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -600 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 180 0 0 {name=p7 lab=vss}
T {Bench-current reference} -200 -140 0 0 0.3 0.3 {}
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
T {Self-cascode, lower device in triode} -160 -60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=Mnp
l=4u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l_Mnp_d sig_type=std_logic lab=vnp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_Mnp_g sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 340 30 0 1 {name=l_Mnp_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 1 {name=l_Mnp_b sig_type=std_logic lab=vss}
T {Copy, gate switched in standby} 360 -60 0 0 0.2 0.2 {}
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
l=1u
w=480u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 30 0 1 {name=l_Mpd_d sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_Mpd_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_Mpd_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l_Mpd_b sig_type=std_logic lab=vdd}
T {PMOS diode at 0.2 uA/um} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=Rpd
w=0.5u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l_Rpd_p sig_type=std_logic lab=vpd}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l_Rpd_m sig_type=std_logic lab=vp}
T {Brings the diode drain toward the copies'} 1140 -60 0 0 0.2 0.2 {}
T {ibias 0.47 V, vp 0.81 V at tt} 320 60 0 0 0.2 0.2 {}
T {PMOS copies, L = 1 um at 0.2 uA/um for a low Vdsat} -200 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 240 0 0 {name=Mprep
l=1u
w=3060u
ng=306
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 270 0 1 {name=l_Mprep_d sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -220 240 0 0 {name=l_Mprep_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -180 210 0 1 {name=l_Mprep_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 240 0 1 {name=l_Mprep_b sig_type=std_logic lab=vdd}
T {Replica feed, 0.64 mA} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 240 0 0 {name=Mpbn
l=1u
w=960u
ng=96
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 270 0 1 {name=l_Mpbn_d sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 40 240 0 0 {name=l_Mpbn_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 80 210 0 1 {name=l_Mpbn_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 240 0 1 {name=l_Mpbn_b sig_type=std_logic lab=vdd}
T {Follower reference feed, 0.2 mA} 100 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=Mpr
l=1u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 270 0 1 {name=l_Mpr_d sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 300 240 0 0 {name=l_Mpr_g sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 340 210 0 1 {name=l_Mpr_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 240 0 1 {name=l_Mpr_b sig_type=std_logic lab=vdd}
T {10 uA for the NMOS sinks} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 240 0 0 {name=Mnd
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 210 0 1 {name=l_Mnd_d sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 560 240 0 0 {name=l_Mnd_g sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 600 270 0 1 {name=l_Mnd_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 240 0 1 {name=l_Mnd_b sig_type=std_logic lab=vss}
T {Dense, so the diode stays saturated} 620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 240 0 0 {name=Mnr
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 210 0 1 {name=l_Mnr_d sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 820 240 0 0 {name=l_Mnr_g sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 860 270 0 1 {name=l_Mnr_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 240 0 1 {name=l_Mnr_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=Mgs
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l_Mgs_d sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l_Mgs_g sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l_Mgs_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l_Mgs_b sig_type=std_logic lab=vss}
T {vg load, sets the fold current} 1140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 240 0 0 {name=Mbs
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l_Mbs_d sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l_Mbs_g sig_type=std_logic lab=vnr}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l_Mbs_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l_Mbs_b sig_type=std_logic lab=vss}
T {vbn load, half of it} 1400 180 0 0 0.2 0.2 {}
T {Drop reference: nd and nb sit 10 uA x Rs below vdd, 0.23 V at tt} -200 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 480 0 0 {name=Rs
w=0.5u
l=42u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -200 450 0 1 {name=l_Rs_p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 510 0 1 {name=l_Rs_m sig_type=std_logic lab=va}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 480 0 0 {name=Md
l=1u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 510 0 1 {name=l_Md_d sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 40 480 0 0 {name=l_Md_g sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 80 450 0 1 {name=l_Md_s sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 80 480 0 1 {name=l_Md_b sig_type=std_logic lab=va}
T {Same size and current as Mcg1} 100 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 480 0 0 {name=Cvcg
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 450 0 1 {name=l_Cvcg_p sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 320 510 0 1 {name=l_Cvcg_m sig_type=std_logic lab=vdd}
T {On vdd, so the drop holds through a supply step} 360 420 0 0 0.2 0.2 {}
T {va 0.97 V, vcg 0.54 V at tt} 60 540 0 0 0.2 0.2 {}
T {M1 replica, a tenth of M1} -200 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 720 0 0 {name=Mrc
l=0.3u
w=14.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 690 0 1 {name=l_Mrc_d sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -220 720 0 0 {name=l_Mrc_g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} -180 750 0 1 {name=l_Mrc_s sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} -180 720 0 1 {name=l_Mrc_b sig_type=std_logic lab=vss}
T {Replica cascode at the units' density} -160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 720 0 0 {name=Mrepa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 690 0 1 {name=l_Mrepa_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 40 720 0 0 {name=l_Mrepa_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 80 750 0 1 {name=l_Mrepa_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 720 0 1 {name=l_Mrepa_b sig_type=std_logic lab=vss}
T {One instance each, for mismatch} 100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=Mrepb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 690 0 1 {name=l_Mrepb_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 300 720 0 0 {name=l_Mrepb_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 340 750 0 1 {name=l_Mrepb_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 720 0 1 {name=l_Mrepb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 720 0 0 {name=Mrepc
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 690 0 1 {name=l_Mrepc_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 560 720 0 0 {name=l_Mrepc_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 600 750 0 1 {name=l_Mrepc_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 720 0 1 {name=l_Mrepc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=Mrepd
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 690 0 1 {name=l_Mrepd_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 820 720 0 0 {name=l_Mrepd_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 860 750 0 1 {name=l_Mrepd_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 720 0 1 {name=l_Mrepd_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=Mrepe
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l_Mrepe_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l_Mrepe_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l_Mrepe_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l_Mrepe_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 720 0 0 {name=Mrepf
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l_Mrepf_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1340 720 0 0 {name=l_Mrepf_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l_Mrepf_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 720 0 1 {name=l_Mrepf_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 720 0 0 {name=Mrepg
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 690 0 1 {name=l_Mrepg_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1600 720 0 0 {name=l_Mrepg_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1640 750 0 1 {name=l_Mrepg_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 720 0 1 {name=l_Mrepg_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 720 0 0 {name=Mreph
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 690 0 1 {name=l_Mreph_d sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1860 720 0 0 {name=l_Mreph_g sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l_Mreph_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l_Mreph_b sig_type=std_logic lab=vss}
T {nd 0.97 V, nr 0.52 V, vg 0.67 V at tt} -200 780 0 0 0.2 0.2 {}
T {vg loop: common gate, folded through an NMOS and a PMOS mirror} -200 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 960 0 0 {name=Mcg1
l=1u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 990 0 1 {name=l_Mcg1_d sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -220 960 0 0 {name=l_Mcg1_g sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} -180 930 0 1 {name=l_Mcg1_s sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -180 960 0 1 {name=l_Mcg1_b sig_type=std_logic lab=nd}
T {Takes the excess of Mprep over the replica} -160 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 960 0 0 {name=Mf1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 930 0 1 {name=l_Mf1_d sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 40 960 0 0 {name=l_Mf1_g sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 80 990 0 1 {name=l_Mf1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 960 0 1 {name=l_Mf1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 960 0 0 {name=Mf2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 930 0 1 {name=l_Mf2_d sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 300 960 0 0 {name=l_Mf2_g sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 340 990 0 1 {name=l_Mf2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 960 0 1 {name=l_Mf2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 960 0 0 {name=Mh1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 990 0 1 {name=l_Mh1_d sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 560 960 0 0 {name=l_Mh1_g sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 600 930 0 1 {name=l_Mh1_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 960 0 1 {name=l_Mh1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=Mh2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 990 0 1 {name=l_Mh2_d sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 820 960 0 0 {name=l_Mh2_g sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 860 930 0 1 {name=l_Mh2_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 960 0 1 {name=l_Mh2_b sig_type=std_logic lab=vdd}
T {Only device between vdd and vg} 880 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 960 0 0 {name=Cff
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l_Cff_p sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l_Cff_m sig_type=std_logic lab=vg}
T {Fast path around the fold} 1140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 960 0 0 {name=Cvg
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 930 0 1 {name=l_Cvg_p sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1360 990 0 1 {name=l_Cvg_m sig_type=std_logic lab=vss}
T {f 0.48 V, h 0.69 V at tt} -200 1020 0 0 0.2 0.2 {}
T {Follower reference loop} -200 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1200 0 0 {name=Mbf
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 1170 0 1 {name=l_Mbf_d sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -220 1200 0 0 {name=l_Mbf_g sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} -180 1230 0 1 {name=l_Mbf_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -180 1200 0 1 {name=l_Mbf_b sig_type=std_logic lab=vss}
T {Follower replica, 12 uA/um} -160 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1200 0 0 {name=Mbn
l=0.5u
w=15.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1170 0 1 {name=l_Mbn_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l_Mbn_g sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 80 1230 0 1 {name=l_Mbn_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l_Mbn_b sig_type=std_logic lab=vss}
T {Sink reference, 1:15 of Msink} 100 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=Rx
w=0.5u
l=45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l_Rx_p sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l_Rx_m sig_type=std_logic lab=vss}
T {Load replica, 15 x 2 kohm} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1200 0 0 {name=Mcg2
l=1u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l_Mcg2_d sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l_Mcg2_g sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l_Mcg2_s sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 1200 0 1 {name=l_Mcg2_b sig_type=std_logic lab=nb}
T {Mcg1's density} 620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=Cff2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l_Cff2_p sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l_Cff2_m sig_type=std_logic lab=vbn}
T {Moves the loop to 93 degrees} 880 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=Cvbn
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l_Cvbn_p sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l_Cvbn_m sig_type=std_logic lab=vss}
T {nb 0.96 V, x 0.60 V, vbn 0.45 V at tt} -200 1260 0 0 0.2 0.2 {}
T {Standby: switches on gates only} -200 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1440 0 0 {name=Min
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 1410 0 1 {name=l_Min_d sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -220 1440 0 0 {name=l_Min_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 1470 0 1 {name=l_Min_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 1440 0 1 {name=l_Min_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1440 0 0 {name=Mip
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1470 0 1 {name=l_Mip_d sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 40 1440 0 0 {name=l_Mip_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 80 1410 0 1 {name=l_Mip_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1440 0 1 {name=l_Mip_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=Mtn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1410 0 1 {name=l_Mtn_d sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l_Mtn_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 340 1470 0 1 {name=l_Mtn_s sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 340 1440 0 1 {name=l_Mtn_b sig_type=std_logic lab=vss}
T {Passes ibias to the copy's gate} 360 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1440 0 0 {name=Mtp
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l_Mtp_d sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 560 1440 0 0 {name=l_Mtp_g sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 600 1410 0 1 {name=l_Mtp_s sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l_Mtp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=Moc
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l_Moc_d sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l_Moc_g sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l_Moc_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l_Moc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1440 0 0 {name=Mop
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l_Mop_d sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1080 1440 0 0 {name=l_Mop_g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 1410 0 1 {name=l_Mop_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 1 {name=l_Mop_b sig_type=std_logic lab=vdd}
T {PMOS gates to vdd} 1140 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1440 0 0 {name=Mog
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1410 0 1 {name=l_Mog_d sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1340 1440 0 0 {name=l_Mog_g sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l_Mog_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1440 0 1 {name=l_Mog_b sig_type=std_logic lab=vss}
T {vg to vss} 1400 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1440 0 0 {name=Mob
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 1410 0 1 {name=l_Mob_d sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1600 1440 0 0 {name=l_Mob_g sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1640 1470 0 1 {name=l_Mob_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 1440 0 1 {name=l_Mob_b sig_type=std_logic lab=vss}
T {vbn to vss} 1660 1380 0 0 0.2 0.2 {}
