v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist kaolna_lna"
template="name=x1"
spice_sym_def="** kaolna_lna comes from spice/kaolna_lna.spice, which the deck includes"
}
V {}
S {}
E {}
L 4 -160 -120 160 -120 {}
L 4 160 -120 160 120 {}
L 4 160 120 -160 120 {}
L 4 -160 120 -160 -120 {}
L 4 -200 -40 -160 -40 {}
L 4 160 0 200 0 {}
L 4 -120 -160 -120 -120 {}
L 4 -60 -160 -60 -120 {}
L 4 20 -160 20 -120 {}
L 4 60 -160 60 -120 {}
L 4 100 -160 100 -120 {}
L 4 140 -160 140 -120 {}
L 4 -200 60 -160 60 {}
L 4 0 120 0 160 {}
B 5 -202.5 -42.5 -197.5 -37.5 {name=rfin dir=in}
B 5 197.5 -2.5 202.5 2.5 {name=rfout dir=out}
B 5 17.5 -162.5 22.5 -157.5 {name=gc0 dir=in}
B 5 57.5 -162.5 62.5 -157.5 {name=gc1 dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=gc2 dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=en dir=in}
B 5 -202.5 57.5 -197.5 62.5 {name=ibias dir=in}
B 5 -122.5 -162.5 -117.5 -157.5 {name=vdd dir=inout}
B 5 -62.5 -162.5 -57.5 -157.5 {name=vdd_dump dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 165 -135 0 0 0.2 0.2 {}
T {2110-2170 MHz LNA} -60 20 0 0 0.2 0.2 {}
T {rfin} -155 -47.5 0 0 0.2 0.2 {}
T {ibias} -155 52.5 0 0 0.2 0.2 {}
T {rfout} 155 -7.5 0 1 0.2 0.2 {}
T {vdd} -127.5 -115 3 1 0.2 0.2 {}
T {vdd_dump} -67.5 -115 3 1 0.2 0.2 {}
T {gc0} 12.5 -115 3 1 0.2 0.2 {}
T {gc1} 52.5 -115 3 1 0.2 0.2 {}
T {gc2} 92.5 -115 3 1 0.2 0.2 {}
T {en} 132.5 -115 3 1 0.2 0.2 {}
T {vss} -7.5 115 1 1 0.2 0.2 {}
