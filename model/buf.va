// Output buffer: two source followers with their gain, pole and level shift
`include "disciplines.vams"

module touchrx_buffer(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;
    electrical followp, follown;

    parameter real gain = 0.9;
    parameter real pole_hz = 50e6 from (0:inf);
    parameter real shift = 0.5;
    parameter real idle = 0.0;

    real tau;

    analog begin
        tau = 1.0 / (2.0 * 3.14159265358979 * pole_hz);

        I(followp) <+ V(followp) - V(inp, vss) + ddt(tau * V(followp));
        I(follown) <+ V(follown) - V(inn, vss) + ddt(tau * V(follown));

        V(outp, vss) <+ shift + gain * V(followp);
        V(outn, vss) <+ shift + gain * V(follown);

        I(vdd, vss) <+ idle;
    end
endmodule
