* Coils of the macro when the fine-gain runs were recorded, for the operating-point check
.subckt kaolna_lna rfin rfout gc0 gc1 gc2 en ibias vdd vdd_dump vss
XLg rfin rfg coil l=9.9n
XLs src vss coil l=0.57n
XLd vdd out coil l=3.7n
.ends kaolna_lna
