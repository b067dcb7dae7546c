* The cells of bench power
* lna_bias, extracted by the project
* lna_bias
.subckt lna_bias ibias en vg vq vbn vdd vss
.ends lna_bias
