// ============================================================================
// vco_div.va  phase-domain oscillator and fractional divider
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// The divider count comes from the modulator bench wrapper as two words: the
// VCO phase of the next FB rising edge (mod 128) and the count of the present
// FB cycle. The FB phase is an algebraic function of the VCO phase and these
// words, so each FB rising edge falls exactly where the VCO phase reaches the
// sum of the counts, and only the VCO phase is integrated.
module vco_div(vctrl, e6, e5, e4, e3, e2, e1, e0, c3, c2, c1, c0, fb, phase, vdd, vss);
    inout vctrl;
    input e6, e5, e4, e3, e2, e1, e0, c3, c2, c1, c0;
    output fb, phase;
    inout vdd, vss;
    electrical vctrl, e6, e5, e4, e3, e2, e1, e0, c3, c2, c1, c0, fb, phase, vdd, vss;

    // ------------------------------------------------------------ oscillator
    parameter real f0   = 3.6e9;                 // Hz at v0
    parameter real v0   = 0.6;
    parameter real k1   = 140e6;                 // Hz/V
    parameter real k2   = 0.0;                   // Hz/V^2
    parameter real k3   = 0.0;                   // Hz/V^3
    parameter real fnom = 3.6e9;                 // Hz, rate of the phase output's reference
    parameter real cv0  = 0.0 from [0:inf);      // F, varactor load on vctrl at v0
    parameter real cvk  = 0.0;                   // 1/V, C(v) = cv0 exp(cvk (v - v0))

    // ------------------------------------------------------------ divider
    parameter real latency = 0.0 from [0:inf);   // s, divider input to FB edge
    parameter real lead    = 15.0 from (0:64);   // VCO cycles from t = 0 to the first FB edge
    parameter real vbit    = 1.0 from (0:inf);   // level of a word bit
    parameter real trise   = 50e-12 from (0:inf);
    parameter real tedge   = 25e-12 from [0:inf);  // shortest step bound at an FB edge, 0 for none

    real x, f, theta, next, cycles, past, phi, sharpness, half, away;

    analog function real bit;
        input x;
        real x;
        bit = floor(x + 0.5);
    endfunction

    analog begin
        x = V(vctrl, vss) - v0;
        f = f0 + x * (k1 + x * (k2 + x * k3));

        // The filter's last capacitor is completed by the varactors on vctrl. An
        // exponential keeps the load positive wherever the loop takes vctrl.
        if (abs(cvk) > 1e-6)
            I(vctrl, vss) <+ ddt(cv0 / cvk * (exp(cvk * x) - 1.0));
        else
            I(vctrl, vss) <+ ddt(cv0 * x);

        // Excess VCO phase in cycles
        V(phase) <+ idt(f - fnom, 0.0);
        theta = fnom * $abstime + V(phase);

        // Each word bit is rounded, so a word switches as one step at the middle
        // of the DAC ramps and never passes through the values in between. The
        // word changes just after a rising edge, in the high half of FB.
        next = 64.0 * bit(V(e6, vss) / vbit) + 32.0 * bit(V(e5, vss) / vbit) + 16.0 * bit(V(e4, vss) / vbit)
             + 8.0 * bit(V(e3, vss) / vbit) + 4.0 * bit(V(e2, vss) / vbit) + 2.0 * bit(V(e1, vss) / vbit)
             + bit(V(e0, vss) / vbit);
        cycles = 16.0 + 8.0 * bit(V(c3, vss) / vbit) + 4.0 * bit(V(c2, vss) / vbit) + 2.0 * bit(V(c1, vss) / vbit)
               + bit(V(c0, vss) / vbit);

        // VCO cycles past the next FB edge, from -64 to 64
        past = theta - lead - next;
        past = past - 128.0 * floor((past + 64.0) / 128.0);

        // ------------------------------------------------------------ FB edges
        // The latency is taken as a phase lag at the present FB rate. The edge
        // rises from 10 to 90 % in trise, which is 2 atanh(0.8) of the tanh.
        phi = (past - latency * f) / cycles;
        sharpness = `M_TWO_PI * trise * f / cycles / (2.0 * 1.0986123);
        V(fb, vss) <+ V(vdd, vss) * 0.5 * (1.0 + tanh(sin(`M_TWO_PI * phi) / sharpness));

        // FB is algebraic, so nothing else stops a long step from crossing an
        // edge. The step is bounded to half the time left to the nearer edge.
        if (tedge > 0.0) begin
            half = 2.0 * phi;
            away = 0.5 * abs(half - floor(half + 0.5)) * cycles / f;
            $bound_step(max(tedge, 0.5 * away));
        end
    end

endmodule
