// ============================================================================
// lpf.va  behavioural third-order loop filter with preset
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// The node between R1 and C1 is a port so that a deck can give it an
// initial condition.
module lpf_va(in, vctrl, n1, preset, sel1, sel0, vdd, vss);
    inout in, vctrl, n1;
    input preset, sel1, sel0;
    inout vdd, vss;
    electrical in, vctrl, n1, preset, sel1, sel0, vdd, vss;

    parameter real r1      = 12.8e3 from (0:inf);
    parameter real c1      = 60e-12 from (0:inf);
    parameter real c2      = 0.6e-12 from (0:inf);
    parameter real r3      = 8.5e3 from (0:inf);
    parameter real c3      = 1.6e-12 from (0:inf);
    parameter real rpreset = 600.0 from (0:inf);
    parameter real low     = 0.268 from (0:1);     // preset taps, fractions of the supply
    parameter real mid     = 0.501 from (0:1);
    parameter real high    = 0.733 from (0:1);
    parameter real vsharp  = 0.02 from (0:inf);

    real supply, level, select1, select0, tap, g;

    analog function real logic;
        input x;
        real x;
        logic = 0.5 * (1.0 + tanh(x));
    endfunction

    analog begin
        supply = V(vdd, vss);
        level = 0.5 * supply;

        I(in, n1)     <+ V(in, n1) / r1;
        I(n1, vss)    <+ ddt(c1 * V(n1, vss));
        I(in, vss)    <+ ddt(c2 * V(in, vss));
        I(in, vctrl)  <+ V(in, vctrl) / r3;
        I(vctrl, vss) <+ ddt(c3 * V(vctrl, vss));

        // ------------------------------------------------------------ preset
        // sel1 sel0: 00 low tap, 01 mid window, 10 high tap, 11 mid window
        select1 = logic((V(sel1, vss) - level) / vsharp);
        select0 = logic((V(sel0, vss) - level) / vsharp);
        tap = supply * (select0 * mid + (1.0 - select0) * ((1.0 - select1) * low + select1 * high));
        g = logic((V(preset, vss) - level) / vsharp) / rpreset;
        I(n1, vss)    <+ g * (V(n1, vss) - tap);
        I(vctrl, vss) <+ g * (V(vctrl, vss) - tap);
    end

endmodule
