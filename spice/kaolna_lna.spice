* kaolna LNA macro
.subckt kaolna_lna rfin rfout gc0 gc1 gc2 en ibias vdd vdd_dump vss

* off-core coils
XLg rfin rfg coil l=8.8n
XLs src vss coil l=0.78n
XLd vdd out coil l=3.45n

Xcore rfg src out rfout gc0 gc1 gc2 en ibias vdd vdd_dump vss kaolna_core
.ends kaolna_lna
