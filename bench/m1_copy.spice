* kaolna bench copies of M1

* M1 as lna_input holds it: eight 10-finger rfmode instances
.subckt m1_copy d g s
XMa d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XMb d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XMc d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XMd d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XMe d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XMf d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XMg d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
XMh d g s 0 sg13_lv_nmos w=20u l=0.13u ng=10 m=1 rfmode=1
.ends m1_copy

* Bench bias of M1 at its design current in every corner: a full-size copy with its own source coil
* carries 6 mA, and an ideal amplifier sets vg so that the copy's drain sits on casc, because at
* L = 0.13 um a drain 0.25 V away moves the current by 15 to 20%. casc is sensed through a
* low-pass, so vg is an AC ground. The amplifier's output is bounded to 0 to 1.4 V, because with
* an unbounded one the operating point can settle at a gate of megavolts.
.subckt m1_bias vg casc vdd
Iref vdd nr 6m
Xcopy nr vg sr m1_copy
XLs sr 0 coil l=0.78n
Rsense casc sense 1meg
Csense sense 0 1u
Bhold vg 0 v=0.7+0.7*tanh(100*(v(nr)-v(sense))/0.7)
.ends m1_bias
