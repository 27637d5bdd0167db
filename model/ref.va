// Reference: bias current set by bias_trim, vref and vcm as fractions of the supply
`include "disciplines.vams"

module touchrx_ref(en, bt3, bt2, bt1, bt0, ibias_mon, ib_core, ib_tia, ib_buf, vref, vcm, vdd, vss);
    inout en, bt3, bt2, bt1, bt0, ibias_mon, ib_core, ib_tia, ib_buf, vref, vcm, vdd, vss;
    electrical en, bt3, bt2, bt1, bt0, ibias_mon, ib_core, ib_tia, ib_buf, vref, vcm, vdd, vss;

    // bias current at code 7 and its step per code
    parameter real ibias = 10e-6;
    parameter real ibias_step = 0.4e-6;

    parameter real vref_ratio = 0.58;
    parameter real vcm_ratio = 0.3;
    parameter real idle = 0.0;

    real level, on, code, current;

    analog begin
        level = 0.5 * V(vdd, vss);
        on = V(en, vss) > level;
        code = 8.0 * (V(bt3, vss) > level) + 4.0 * (V(bt2, vss) > level)
             + 2.0 * (V(bt1, vss) > level) + (V(bt0, vss) > level);
        current = on * (ibias + ibias_step * (code - 7.0));

        // bias outputs sink the current
        I(ibias_mon, vss) <+ current;
        I(ib_core, vss) <+ current;
        I(ib_tia, vss) <+ current;
        I(ib_buf, vss) <+ current;

        V(vref, vss) <+ on * vref_ratio * V(vdd, vss);
        V(vcm, vss) <+ on * vcm_ratio * V(vdd, vss);

        I(vdd, vss) <+ on * idle;
    end
endmodule
