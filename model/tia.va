// Fully differential high-pass TIA: transimpedance, second-order high-pass, upper pole
`include "disciplines.vams"

module touchrx_tia(inp, inn, outp, outn, vcm, settle, g0, g1, vdd, vss);
    inout inp, inn, outp, outn, vcm, settle, g0, g1, vdd, vss;
    electrical inp, inn, outp, outn, vcm, settle, g0, g1, vdd, vss;
    electrical first, second, upper;

    // virtual ground: input resistance to its operating level
    parameter real rin = 100.0 from (0:inf);
    parameter real vin = 0.55;

    // mid-band transimpedance, high-pass corner and Q, upper pole, for gain codes 0 to 3
    parameter real rt0 = 5e3;
    parameter real f00 = 10e3 from (0:inf);
    parameter real q0 = 0.7 from (0:inf);
    parameter real fp0 = 6e6 from (0:inf);
    parameter real rt1 = 10e3;
    parameter real f01 = 10e3 from (0:inf);
    parameter real q1 = 0.7 from (0:inf);
    parameter real fp1 = 6e6 from (0:inf);
    parameter real rt2 = 20e3;
    parameter real f02 = 10e3 from (0:inf);
    parameter real q2 = 0.7 from (0:inf);
    parameter real fp2 = 6e6 from (0:inf);
    parameter real rt3 = 40e3;
    parameter real f03 = 10e3 from (0:inf);
    parameter real q3 = 0.7 from (0:inf);
    parameter real fp3 = 6e6 from (0:inf);

    // output common mode over vcm
    parameter real offset = 0.0;

    parameter real idle = 0.0;

    real ip, in, x, y, w0, settling, level, code, rt, f0, q, fp;

    analog begin
        // gain code from the pins
        level = 0.5 * V(vdd, vss);
        code = 2.0 * (V(g1, vss) > level) + (V(g0, vss) > level);
        if (code > 2.5) begin
            rt = rt3; f0 = f03; q = q3; fp = fp3;
        end else if (code > 1.5) begin
            rt = rt2; f0 = f02; q = q2; fp = fp2;
        end else if (code > 0.5) begin
            rt = rt1; f0 = f01; q = q1; fp = fp1;
        end else begin
            rt = rt0; f0 = f00; q = q0; fp = fp0;
        end
        w0 = 2.0 * 3.14159265358979 * f0;

        // input port
        ip = (V(inp, vss) - vin) / rin;
        in = (V(inn, vss) - vin) / rin;
        I(inp, vss) <+ ip;
        I(inn, vss) <+ in;
        x = rt * 0.5 * (ip - in);

        // high-pass y = x s^2 / (s^2 + s w0 / q + w0^2), from two integrator states;
        // settle high clears both states and passes x flat
        settling = V(settle, vss) > 0.5 * V(vdd, vss);
        y = x - (1 - settling) * (V(first) / q + V(second));
        I(first) <+ ddt(V(first)) - w0 * ((1 - settling) * y - settling * V(first));
        I(second) <+ ddt(V(second)) - w0 * ((1 - settling) * V(first) - settling * V(second));

        // upper pole
        I(upper) <+ V(upper) - y + ddt(V(upper) / (2.0 * 3.14159265358979 * fp));

        V(outp, vss) <+ V(vcm, vss) + offset + 0.5 * V(upper);
        V(outn, vss) <+ V(vcm, vss) + offset - 0.5 * V(upper);

        I(vdd, vss) <+ idle;
    end
endmodule
