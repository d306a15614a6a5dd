// ============================================================================
// vco_bands.va  banded phase-domain oscillator and fractional divider
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// The oscillator follows a table of its bands: each band is a quadratic in
// VCTRL about v0. The divider takes the same two words as vco_div (the VCO
// phase of the next FB rising edge, mod 128, and the count of the present
// cycle), so FB is an algebraic function of the VCO phase.
module vco_bands(vctrl, b3, b2, b1, b0, e6, e5, e4, e3, e2, e1, e0, c3, c2, c1, c0, kick, hold, fb, phase, vdd, vss);
    input vctrl, b3, b2, b1, b0, e6, e5, e4, e3, e2, e1, e0, c3, c2, c1, c0, kick, hold;
    output fb, phase;
    inout vdd, vss;
    electrical vctrl, b3, b2, b1, b0, e6, e5, e4, e3, e2, e1, e0, c3, c2, c1, c0, kick, hold, fb, phase, vdd, vss;

    // ------------------------------------------------------------ bands
    // Hz at v0, Hz/V and Hz/V^2 for each band code
    parameter real v0 = 0.6;
    parameter real fmid_0  = 3.9300e9;  parameter real gain_0  = 140e6;  parameter real curve_0  = 0.0;
    parameter real fmid_1  = 3.8868e9;  parameter real gain_1  = 140e6;  parameter real curve_1  = 0.0;
    parameter real fmid_2  = 3.8435e9;  parameter real gain_2  = 140e6;  parameter real curve_2  = 0.0;
    parameter real fmid_3  = 3.8003e9;  parameter real gain_3  = 140e6;  parameter real curve_3  = 0.0;
    parameter real fmid_4  = 3.7571e9;  parameter real gain_4  = 140e6;  parameter real curve_4  = 0.0;
    parameter real fmid_5  = 3.7139e9;  parameter real gain_5  = 140e6;  parameter real curve_5  = 0.0;
    parameter real fmid_6  = 3.6706e9;  parameter real gain_6  = 140e6;  parameter real curve_6  = 0.0;
    parameter real fmid_7  = 3.6274e9;  parameter real gain_7  = 140e6;  parameter real curve_7  = 0.0;
    parameter real fmid_8  = 3.5842e9;  parameter real gain_8  = 140e6;  parameter real curve_8  = 0.0;
    parameter real fmid_9  = 3.5409e9;  parameter real gain_9  = 140e6;  parameter real curve_9  = 0.0;
    parameter real fmid_10 = 3.4977e9;  parameter real gain_10 = 140e6;  parameter real curve_10 = 0.0;
    parameter real fmid_11 = 3.4545e9;  parameter real gain_11 = 140e6;  parameter real curve_11 = 0.0;
    parameter real fmid_12 = 3.4112e9;  parameter real gain_12 = 140e6;  parameter real curve_12 = 0.0;
    parameter real fmid_13 = 3.3680e9;  parameter real gain_13 = 140e6;  parameter real curve_13 = 0.0;
    parameter real fmid_14 = 3.3248e9;  parameter real gain_14 = 140e6;  parameter real curve_14 = 0.0;
    parameter real fmid_15 = 3.2816e9;  parameter real gain_15 = 140e6;  parameter real curve_15 = 0.0;

    // ------------------------------------------------------------ oscillator
    parameter real fnom      = 3.6e9;                // Hz, rate of the phase output's reference
    parameter real kick_gain = 1e9;                  // Hz/V added from the kick input
    parameter real vband     = 0.5 from (0:inf);     // threshold of a band bit

    // ------------------------------------------------------------ divider
    parameter real latency = 0.0 from [0:inf);       // s, divider input to FB edge
    parameter real lead    = 15.0 from (0:64);       // VCO cycles from t = 0 to the first FB edge
    parameter real vbit    = 1.0 from (0:inf);       // level of a word bit
    parameter real trise   = 50e-12 from (0:inf);
    parameter real tedge   = 25e-12 from [0:inf);    // shortest step bound at an edge, 0 for none

    // ------------------------------------------------------------ reference
    parameter real fref = 125e6 from (0:inf);        // Hz
    parameter real tref = 1e-9;                      // s, time of a REF rising edge

    integer code;
    real fmid, gain, curve, x, f, theta, next, cycles, past, phi, sharpness, half, away, ref_half, ref_away;

    analog function real bit;
        input x;
        real x;
        bit = floor(x + 0.5);
    endfunction

    analog begin
        code = 0;
        if (V(b3, vss) > vband) code = code + 8;
        if (V(b2, vss) > vband) code = code + 4;
        if (V(b1, vss) > vband) code = code + 2;
        if (V(b0, vss) > vband) code = code + 1;
        case (code)
             0: begin fmid = fmid_0; gain = gain_0; curve = curve_0; end
             1: begin fmid = fmid_1; gain = gain_1; curve = curve_1; end
             2: begin fmid = fmid_2; gain = gain_2; curve = curve_2; end
             3: begin fmid = fmid_3; gain = gain_3; curve = curve_3; end
             4: begin fmid = fmid_4; gain = gain_4; curve = curve_4; end
             5: begin fmid = fmid_5; gain = gain_5; curve = curve_5; end
             6: begin fmid = fmid_6; gain = gain_6; curve = curve_6; end
             7: begin fmid = fmid_7; gain = gain_7; curve = curve_7; end
             8: begin fmid = fmid_8; gain = gain_8; curve = curve_8; end
             9: begin fmid = fmid_9; gain = gain_9; curve = curve_9; end
            10: begin fmid = fmid_10; gain = gain_10; curve = curve_10; end
            11: begin fmid = fmid_11; gain = gain_11; curve = curve_11; end
            12: begin fmid = fmid_12; gain = gain_12; curve = curve_12; end
            13: begin fmid = fmid_13; gain = gain_13; curve = curve_13; end
            14: begin fmid = fmid_14; gain = gain_14; curve = curve_14; end
            15: begin fmid = fmid_15; gain = gain_15; curve = curve_15; end
            default: begin fmid = fmid_0; gain = gain_0; curve = curve_0; end
        endcase

        x = V(vctrl, vss) - v0;
        f = fmid + x * (gain + x * curve) + kick_gain * V(kick, vss);

        // Excess VCO phase in cycles
        V(phase) <+ idt(f - fnom, 0.0);
        theta = fnom * $abstime + V(phase);

        // Each word bit is rounded, so a word switches as one step at the middle
        // of the DAC ramps. The word changes just after a rising edge, in the
        // high half of FB.
        next = 64.0 * bit(V(e6, vss) / vbit) + 32.0 * bit(V(e5, vss) / vbit) + 16.0 * bit(V(e4, vss) / vbit)
             + 8.0 * bit(V(e3, vss) / vbit) + 4.0 * bit(V(e2, vss) / vbit) + 2.0 * bit(V(e1, vss) / vbit)
             + bit(V(e0, vss) / vbit);
        cycles = 16.0 + 8.0 * bit(V(c3, vss) / vbit) + 4.0 * bit(V(c2, vss) / vbit) + 2.0 * bit(V(c1, vss) / vbit)
               + bit(V(c0, vss) / vbit);

        // VCO cycles past the next FB edge, from -64 to 64
        past = theta - lead - next;
        past = past - 128.0 * floor((past + 64.0) / 128.0);

        // ------------------------------------------------------------ FB edges
        phi = (past - latency * f) / cycles;
        sharpness = `M_TWO_PI * trise * f / cycles / (2.0 * 1.0986123);
        V(fb, vss) <+ V(vdd, vss) * 0.5 * (1.0 + tanh(sin(`M_TWO_PI * phi) / sharpness));

        // FB is algebraic, so nothing else stops a long step from crossing an
        // edge. Once the PFD is released, the step is bounded to half the time
        // left to the nearer FB or REF edge. During the search the PFD is held
        // and the logic only counts edges, so the step is left free.
        if (tedge > 0.0 && V(hold, vss) < 0.5 * V(vdd, vss)) begin
            half = 2.0 * phi;
            away = 0.5 * abs(half - floor(half + 0.5)) * cycles / f;
            ref_half = 2.0 * ($abstime - tref) * fref;
            ref_away = 0.5 * abs(ref_half - floor(ref_half + 0.5)) / fref;
            $bound_step(max(tedge, 0.5 * min(away, ref_away)));
        end
    end

endmodule
