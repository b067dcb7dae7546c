* The cells of bench model
* lna_input, extracted by the project
* lna_input
.subckt lna_input rfg src casc vg vss
.ends lna_input
* lna_steer, extracted by the project
* lna_steer
.subckt lna_steer casc out vdd_dump vq gl0 gd0 gl1 gd1 gl2 gd2 vss
.ends lna_steer
* lna_bias, extracted by the project
* lna_bias
.subckt lna_bias ibias en vg vq vbn vdd vss
.ends lna_bias
* lna_drv
.subckt lna_drv gc0 gc1 gc2 gl0 gd0 gl1 gd1 gl2 gd2 vq vdd vss
.ends lna_drv
* lna_load
.subckt lna_load out vdd vdd_dump vss
.ends lna_load
* lna_buf
.subckt lna_buf out rfout vbn en vdd vss
.ends lna_buf
