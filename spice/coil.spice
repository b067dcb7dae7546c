* Lumped coil
* Series loss sized for Q = 10 at 2140 MHz; the coils sit outside the drawn core.
.subckt coil a b l=1n
Lcoil a mid {l}
Rloss mid b {2*3.14159265*2.14e9*l/10}
.ends coil
