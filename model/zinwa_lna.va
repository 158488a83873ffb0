// ZINWA amplifier stage

`include "constants.vams"
`include "disciplines.vams"

module zinwa_stage(in, out);
    inout in, out;
    electrical in, out, x, y;
    branch (x, y) input_coil;
    branch (out) output_coil;

    // input admittance, a series r_in, l_in and c_in to ground
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 0 from [0:inf);
    parameter real c_in = 1e-12 from (0:inf);

    // transconductance on the input capacitor voltage, with its cubic term
    // and a quintic term for compression
    parameter real gm = 0.01 from [0:inf);
    parameter real gm3 = 0;
    parameter real gm5 = 0;

    // tuned output load, a parallel r_out, l_out and c_out to ground
    parameter real r_out = 1e3 from (0:inf);
    parameter real l_out = 1e-9 from (0:inf);
    parameter real c_out = 1e-12 from [0:inf);

    // equivalent input noise voltage density on the input capacitor
    parameter real vn = 0 from [0:inf);

    real vc;

    analog begin
        I(in, x) <+ V(in, x) / r_in;
        V(input_coil) <+ l_in * ddt(I(input_coil));
        I(y) <+ c_in * ddt(V(y));
        vc = V(y);

        I(out) <+ gm * vc + gm3 * vc * vc * vc + gm5 * vc * vc * vc * vc * vc;
        I(out) <+ white_noise(gm * gm * vn * vn, "input");

        I(out) <+ V(out) / r_out + c_out * ddt(V(out));
        V(output_coil) <+ l_out * ddt(I(output_coil));
    end
endmodule

// Bypass path as a pi of three branches, each a resistor in series with an
// inductor or a capacitor, as the fit finds its reactance
module zinwa_bypass(a, b);
    inout a, b;
    electrical a, b, xs, xa, xb;

    parameter real r_series = 1 from (0:inf);
    parameter real l_series = 0 from [0:inf);
    parameter real c_series = 0 from [0:inf);
    parameter real r_a = 1 from (0:inf);
    parameter real l_a = 0 from [0:inf);
    parameter real c_a = 0 from [0:inf);
    parameter real r_b = 1 from (0:inf);
    parameter real l_b = 0 from [0:inf);
    parameter real c_b = 0 from [0:inf);

    analog begin
        // series branch from a to b
        I(a, xs) <+ V(a, xs) / r_series;
        if (c_series > 0)
            I(xs, b) <+ c_series * ddt(V(xs, b));
        else
            V(xs, b) <+ l_series * ddt(I(xs, b));

        // shunt branch at a
        I(a, xa) <+ V(a, xa) / r_a;
        if (c_a > 0)
            I(xa) <+ c_a * ddt(V(xa));
        else
            V(xa) <+ l_a * ddt(I(xa));

        // shunt branch at b
        I(b, xb) <+ V(b, xb) / r_b;
        if (c_b > 0)
            I(xb) <+ c_b * ddt(V(xb));
        else
            V(xb) <+ l_b * ddt(I(xb));
    end
endmodule
