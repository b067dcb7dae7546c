* Coils as the macro writes them, for the operating-point check
.subckt kaolna_lna rfin rfout gc0 gc1 gc2 ibias vdd vdd_dump vss
XLg rfin rfg coil l=7.1n
XLs src vss coil l=0.95n
XLd vdd out coil l=3.7n
.ends kaolna_lna
