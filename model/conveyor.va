// One class-AB CCII of the core: X follows Y, Z+ and Z- copy the X current
`include "disciplines.vams"

module touchrx_conveyor(x, y, zplus, zminus, bal4, bal3, bal2, bal1, bal0, sense, vdd, vss);
    inout x, y, zplus, zminus, bal4, bal3, bal2, bal1, bal0, sense, vdd, vss;
    electrical x, y, zplus, zminus, bal4, bal3, bal2, bal1, bal0, sense, vdd, vss;
    electrical inductive, copy_plus, rate_plus, copy_minus, rate_minus;

    // X port impedance, X - Y over the current into X: rx + s lx / (1 + s tx)
    parameter real rx = 10.0 from (0:inf);
    parameter real lx = 1e-6 from [0:inf);
    parameter real tx = 0.0 from [0:inf);

    // Z current out of each pin over the X current, at balance code 16, and the pole pair
    // of each copy
    parameter real gain_plus = -1.0;
    parameter real gain_minus = 1.0;
    parameter real fn_plus = 20e6 from (0:inf);
    parameter real q_plus = 0.7 from (0:inf);
    parameter real fn_minus = 20e6 from (0:inf);
    parameter real q_minus = 0.7 from (0:inf);

    // static compression of each copy: i + a2 i^2 + a3 i^3, i in A
    parameter real a2_plus = 0.0;
    parameter real a3_plus = 0.0;
    parameter real a2_minus = 0.0;
    parameter real a3_minus = 0.0;

    // balance array: relative gain step per code from 16, linear and square
    parameter real balance_linear = 0.0;
    parameter real balance_square = 0.0;

    // supply current
    parameter real idle = 0.0;

    // the copy states are held as node voltages of 10 kV per A, so that ngspice's
    // voltage tolerance of 1 uV stands for 100 pA
    real ix, step, scale, level, sensed, wn_plus, wn_minus, volts_per_amp;

    analog begin
        wn_plus = 2.0 * 3.14159265358979 * fn_plus;
        wn_minus = 2.0 * 3.14159265358979 * fn_minus;
        volts_per_amp = 1e4;

        // X port
        ix = I(x, y);
        V(x, y) <+ rx * ix + V(inductive);
        I(inductive) <+ V(inductive) + ddt(tx * V(inductive)) - lx * ddt(ix);

        // balance code from the pins, bit 4 first
        level = 0.5 * V(vdd, vss);
        step = 16.0 * (V(bal4, vss) > level) + 8.0 * (V(bal3, vss) > level)
             + 4.0 * (V(bal2, vss) > level) + 2.0 * (V(bal1, vss) > level)
             + (V(bal0, vss) > level) - 16.0;
        scale = 1.0 + balance_linear * step + balance_square * step * step;

        // each copy: compressed X current through y'' / wn^2 + y' / (wn q) + y = u,
        // with the rate y' / wn as a second state
        I(copy_plus) <+ ddt(V(copy_plus)) / wn_plus - V(rate_plus);
        I(rate_plus) <+ ddt(V(rate_plus)) / wn_plus + V(rate_plus) / q_plus + V(copy_plus)
            - volts_per_amp * scale * gain_plus * (ix + a2_plus * ix * ix + a3_plus * ix * ix * ix);
        I(copy_minus) <+ ddt(V(copy_minus)) / wn_minus - V(rate_minus);
        I(rate_minus) <+ ddt(V(rate_minus)) / wn_minus + V(rate_minus) / q_minus + V(copy_minus)
            - volts_per_amp * scale * gain_minus * (ix + a2_minus * ix * ix + a3_minus * ix * ix * ix);

        // current out of the Z pins; with sense low the copies are steered to the rails
        sensed = V(sense, vss) > level;
        I(zplus, vss) <+ -sensed * V(copy_plus) / volts_per_amp;
        I(zminus, vss) <+ -sensed * V(copy_minus) / volts_per_amp;

        I(vdd, vss) <+ idle;
    end
endmodule
