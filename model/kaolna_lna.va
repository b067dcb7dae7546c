// kaolna LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kaolna_lna_model(rfin, rfout, gc0, gc1, gc2, en, vss);
    inout rfin, rfout, vss;
    input gc0, gc1, gc2, en;
    electrical rfin, rfout, gc0, gc1, gc2, en, vss;
    electrical series1, gate, input_coil, tank, tank_coil;

    // Pin threshold and rest level of rfout
    parameter real vth = 0.6;
    parameter real vrest = 0.0;

    // Parameters of each pin pattern, named by the units k = 1 + gc0 + 2 gc1 + 4 gc2 that
    // reach the load. b1 and b3 give the drive b1 v + b3 v^3 of the voltage v across C.
    parameter real b1_8 = 8.0;
    parameter real b1_7 = 7.0;
    parameter real b1_6 = 6.0;
    parameter real b1_5 = 5.0;
    parameter real b1_4 = 4.0;
    parameter real b1_3 = 3.0;
    parameter real b1_2 = 2.0;
    parameter real b1_1 = 1.0;
    parameter real b3_8 = 0.0;
    parameter real b3_7 = 0.0;
    parameter real b3_6 = 0.0;
    parameter real b3_5 = 0.0;
    parameter real b3_4 = 0.0;
    parameter real b3_3 = 0.0;
    parameter real b3_2 = 0.0;
    parameter real b3_1 = 0.0;

    // Tank band-pass of each pattern, unit gain at f0
    parameter real f0_8 = 2.14e9 from (0:inf);
    parameter real f0_7 = 2.14e9 from (0:inf);
    parameter real f0_6 = 2.14e9 from (0:inf);
    parameter real f0_5 = 2.14e9 from (0:inf);
    parameter real f0_4 = 2.14e9 from (0:inf);
    parameter real f0_3 = 2.14e9 from (0:inf);
    parameter real f0_2 = 2.14e9 from (0:inf);
    parameter real f0_1 = 2.14e9 from (0:inf);
    parameter real q_8 = 3.5 from (0:inf);
    parameter real q_7 = 3.5 from (0:inf);
    parameter real q_6 = 3.5 from (0:inf);
    parameter real q_5 = 3.5 from (0:inf);
    parameter real q_4 = 3.5 from (0:inf);
    parameter real q_3 = 3.5 from (0:inf);
    parameter real q_2 = 3.5 from (0:inf);
    parameter real q_1 = 3.5 from (0:inf);

    // Input of each pattern: series R, L and C
    parameter real r_8 = 50.0 from (0:inf);
    parameter real r_7 = 50.0 from (0:inf);
    parameter real r_6 = 50.0 from (0:inf);
    parameter real r_5 = 50.0 from (0:inf);
    parameter real r_4 = 50.0 from (0:inf);
    parameter real r_3 = 50.0 from (0:inf);
    parameter real r_2 = 50.0 from (0:inf);
    parameter real r_1 = 50.0 from (0:inf);
    parameter real l_8 = 10e-9 from (0:inf);
    parameter real l_7 = 10e-9 from (0:inf);
    parameter real l_6 = 10e-9 from (0:inf);
    parameter real l_5 = 10e-9 from (0:inf);
    parameter real l_4 = 10e-9 from (0:inf);
    parameter real l_3 = 10e-9 from (0:inf);
    parameter real l_2 = 10e-9 from (0:inf);
    parameter real l_1 = 10e-9 from (0:inf);
    parameter real c_8 = 0.55e-12 from (0:inf);
    parameter real c_7 = 0.55e-12 from (0:inf);
    parameter real c_6 = 0.55e-12 from (0:inf);
    parameter real c_5 = 0.55e-12 from (0:inf);
    parameter real c_4 = 0.55e-12 from (0:inf);
    parameter real c_3 = 0.55e-12 from (0:inf);
    parameter real c_2 = 0.55e-12 from (0:inf);
    parameter real c_1 = 0.55e-12 from (0:inf);

    real b1, b3, f0, q, r, l, c, on, w0, vc, drive;
    integer k;

    analog begin
        // Count the units that the pins steer to the load
        k = 1;
        if (V(gc0, vss) > vth)
            k = k + 1;
        if (V(gc1, vss) > vth)
            k = k + 2;
        if (V(gc2, vss) > vth)
            k = k + 4;

        // Standby holds rfout at vss; the input keeps the pattern's network
        on = V(en, vss) > vth ? 1.0 : 0.0;

        // Select the parameters of the pattern
        case (k)
            8: begin b1 = b1_8; b3 = b3_8; f0 = f0_8; q = q_8; r = r_8; l = l_8; c = c_8; end
            7: begin b1 = b1_7; b3 = b3_7; f0 = f0_7; q = q_7; r = r_7; l = l_7; c = c_7; end
            6: begin b1 = b1_6; b3 = b3_6; f0 = f0_6; q = q_6; r = r_6; l = l_6; c = c_6; end
            5: begin b1 = b1_5; b3 = b3_5; f0 = f0_5; q = q_5; r = r_5; l = l_5; c = c_5; end
            4: begin b1 = b1_4; b3 = b3_4; f0 = f0_4; q = q_4; r = r_4; l = l_4; c = c_4; end
            3: begin b1 = b1_3; b3 = b3_3; f0 = f0_3; q = q_3; r = r_3; l = l_3; c = c_3; end
            2: begin b1 = b1_2; b3 = b3_2; f0 = f0_2; q = q_2; r = r_2; l = l_2; c = c_2; end
            default: begin b1 = b1_1; b3 = b3_1; f0 = f0_1; q = q_1; r = r_1; l = l_1; c = c_1; end
        endcase

        // Series R-L-C input, with the coil current held as the voltage of its own node
        I(rfin, series1) <+ V(rfin, series1) / r;
        I(series1, gate) <+ V(input_coil, vss);
        I(input_coil, vss) <+ l * ddt(V(input_coil, vss)) - V(series1, gate);
        I(gate, vss) <+ c * ddt(V(gate, vss));

        // Drive the tank from the voltage across C, which M1's gate sees, so that
        // the gain off the band carries the input network's own low-pass
        vc = V(gate, vss);
        drive = b1 * vc + b3 * vc * vc * vc;

        // Band-pass of the tank, with its coil current held as a node voltage
        w0 = `M_TWO_PI * f0;
        I(tank, vss) <+ V(tank, vss) + (q / w0) * ddt(V(tank, vss)) + V(tank_coil, vss) - drive;
        I(tank_coil, vss) <+ 1.0 / (q * w0) * ddt(V(tank_coil, vss)) - V(tank, vss);

        // Drive rfout
        V(rfout, vss) <+ on * (vrest + V(tank, vss));
    end
endmodule
