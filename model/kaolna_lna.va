// kaolna LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kaolna_lna_model(rfin, rfout, gc0, gc1, gc2, en, vss);
    inout rfin, rfout, vss;
    input gc0, gc1, gc2, en;
    electrical rfin, rfout, gc0, gc1, gc2, en, vss;
    electrical series1, series2, input_coil, tank, tank_coil;

    // Pin threshold and rest level of rfout
    parameter real vth = 0.6;
    parameter real vrest = 0.0;

    // Frequency at which the linear gain is exactly a1
    parameter real fref = 2.13e9 from (0:inf);

    // Gain of each code: linear and cubic terms, band-pass centre and Q
    parameter real a1_0 = 1.0;
    parameter real a1_1 = 2.0;
    parameter real a1_2 = 4.0;
    parameter real a1_3 = 8.0;
    parameter real a3_0 = 0.0;
    parameter real a3_1 = 0.0;
    parameter real a3_2 = 0.0;
    parameter real a3_3 = 0.0;
    parameter real f0_0 = 2.14e9 from (0:inf);
    parameter real f0_1 = 2.14e9 from (0:inf);
    parameter real f0_2 = 2.14e9 from (0:inf);
    parameter real f0_3 = 2.14e9 from (0:inf);
    parameter real q_0 = 4.0 from (0:inf);
    parameter real q_1 = 4.0 from (0:inf);
    parameter real q_2 = 4.0 from (0:inf);
    parameter real q_3 = 4.0 from (0:inf);

    // Input of each code: series R, L and C
    parameter real r_0 = 50.0 from (0:inf);
    parameter real r_1 = 50.0 from (0:inf);
    parameter real r_2 = 50.0 from (0:inf);
    parameter real r_3 = 50.0 from (0:inf);
    parameter real l_0 = 8e-9 from (0:inf);
    parameter real l_1 = 8e-9 from (0:inf);
    parameter real l_2 = 8e-9 from (0:inf);
    parameter real l_3 = 8e-9 from (0:inf);
    parameter real c_0 = 0.7e-12 from (0:inf);
    parameter real c_1 = 0.7e-12 from (0:inf);
    parameter real c_2 = 0.7e-12 from (0:inf);
    parameter real c_3 = 0.7e-12 from (0:inf);

    real a1, a3, f0, q, r, l, c, on;
    real w0, wref, bref, vin;
    integer code;

    analog begin
        // Decode the thermometer pins
        if (V(gc2, vss) > vth)
            code = 3;
        else if (V(gc1, vss) > vth)
            code = 2;
        else if (V(gc0, vss) > vth)
            code = 1;
        else
            code = 0;

        // Standby holds rfout at vss; the input keeps the code's network
        on = V(en, vss) > vth ? 1.0 : 0.0;

        // Select the parameters of the code
        case (code)
            3: begin a1 = a1_3; a3 = a3_3; f0 = f0_3; q = q_3; r = r_3; l = l_3; c = c_3; end
            2: begin a1 = a1_2; a3 = a3_2; f0 = f0_2; q = q_2; r = r_2; l = l_2; c = c_2; end
            1: begin a1 = a1_1; a3 = a3_1; f0 = f0_1; q = q_1; r = r_1; l = l_1; c = c_1; end
            default: begin a1 = a1_0; a3 = a3_0; f0 = f0_0; q = q_0; r = r_0; l = l_0; c = c_0; end
        endcase

        // Series R-L-C input. The circuit's input is Lg in series with Cgs and the
        // real part wT*Ls, so this form fits its Zin over the band within an ohm.
        // Each coil current is held as the voltage of its own node.
        I(rfin, series1) <+ V(rfin, series1) / r;
        I(series1, series2) <+ V(input_coil, vss);
        I(input_coil, vss) <+ l * ddt(V(input_coil, vss)) - V(series1, series2);
        I(series2, vss) <+ c * ddt(V(series2, vss));

        // Band shape as a second-order band-pass of fitted centre and Q, unit gain
        // at fref. A constant a1 can't follow the gain across the band at the slow
        // corners, where the tank sits below it, so a1 is applied through this
        // shape. The output is exactly a1*v + a3*v^3 at fref.
        w0 = `M_TWO_PI * f0;
        wref = `M_TWO_PI * fref;
        bref = (wref * w0 / q) / sqrt(pow(w0 * w0 - wref * wref, 2) + pow(wref * w0 / q, 2));
        vin = V(rfin, vss);
        I(tank, vss) <+ V(tank, vss) + (q / w0) * ddt(V(tank, vss)) + V(tank_coil, vss) - vin;
        I(tank_coil, vss) <+ 1.0 / (q * w0) * ddt(V(tank_coil, vss)) - V(tank, vss);

        // Drive rfout
        V(rfout, vss) <+ on * (vrest + a1 * V(tank, vss) / bref + a3 * vin * vin * vin);
    end
endmodule
