// ============================================================================
// pfd.va  behavioural tristate phase-frequency detector
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// Each flip-flop (D tied high) is a master and a slave latch whose states are
// nodes from 0 to 1, so edges are taken from the continuous inputs with no
// event timing. The latches have no regeneration, because a bistable node
// lets Newton settle on a spurious root within a long time step. The phase
// window has the transistor block's structure: DN sampled at the REF edge,
// and UP, DN or that sample taken again at a delayed REF edge.
module pfd_va(ref, fb, hold, up, dn, miss, vdd, vss);
    input ref, fb, hold;
    output up, dn, miss;
    inout vdd, vss;
    electrical ref, fb, hold, up, dn, miss, vdd, vss;
    electrical master_up, slave_up, master_dn, slave_dn, stage1, stage2;
    electrical dn_age, wait1, wait2, master_early, slave_early, master_late, slave_late;

    parameter real tslave  = 40e-12 from (0:inf);    // slave time constant
    parameter real tmaster = 100e-12 from (0:inf);   // master time constant
    parameter real tclear  = 10e-12 from (0:inf);    // reset time constant
    parameter real treset  = 150e-12 from (0:inf);   // both outputs high to reset
    parameter real vsharp  = 0.05 from (0:inf);      // input threshold width, V
    // The model loop settles with FB about 0.2 ns after REF, against 0.43 ns
    // for the transistor block (detector bench at tt), because its clear is
    // shorter. Its window is placed about its own lock point as the
    // transistor block's is about its own: a lead sample that sees DN only
    // once it has been high for tlead, and the window sample twait after REF.
    parameter real tlead   = 0.3e-9 from (0:inf);    // DN age that the lead sample sees
    parameter real twait   = 1.53e-9 from (0:inf);   // REF to the window sample
    parameter real window  = 0 from [0:1];           // 1 runs the window, which costs time steps

    real supply, open_up, open_dn, pass_up, pass_dn, held, fire, clear, tstage;
    real open_late, pass_late, busy;

    analog function real logic;
        input x;
        real x;
        logic = 0.5 * (1.0 + tanh(x));
    endfunction

    analog begin
        supply = V(vdd, vss);

        // A master opens below 0.35 VDD and its slave above 0.65 VDD, so the two
        // are never transparent together on an edge.
        open_up = logic((0.35 * supply - V(ref, vss)) / vsharp);
        open_dn = logic((0.35 * supply - V(fb, vss)) / vsharp);
        pass_up = logic((V(ref, vss) - 0.65 * supply) / vsharp);
        pass_dn = logic((V(fb, vss) - 0.65 * supply) / vsharp);
        held = logic((V(hold, vss) - 0.5 * supply) / vsharp);

        // ------------------------------------------------------------ reset
        // Two stages delay both edges of the AND, so the reset pulse also lasts
        // about treset and clears every latch fully. The stage time is fitted
        // (at tslave = 40 ps) so that the outputs fall treset after the later
        // one rises.
        tstage = (treset - 0.12 * tslave) / 1.45;
        I(stage1) <+ ddt(tstage * V(stage1)) - (logic((V(slave_up) * V(slave_dn) - 0.5) / 0.1) - V(stage1));
        I(stage2) <+ ddt(tstage * V(stage2)) - (logic((V(stage1) - 0.5) / 0.1) - V(stage2));
        fire = logic((V(stage2) - 0.5) / 0.02);
        clear = 1.0 - (1.0 - fire) * (1.0 - held);

        // ------------------------------------------------------------ latches
        I(master_up) <+ ddt(tmaster * V(master_up))
            - (1.0 - clear) * open_up * (1.0 - V(master_up)) + clear * V(master_up) * tmaster / tclear;
        I(slave_up) <+ ddt(tslave * V(slave_up))
            - (1.0 - clear) * pass_up * (V(master_up) - V(slave_up)) + clear * V(slave_up) * tslave / tclear;
        I(master_dn) <+ ddt(tmaster * V(master_dn))
            - (1.0 - clear) * open_dn * (1.0 - V(master_dn)) + clear * V(master_dn) * tmaster / tclear;
        I(slave_dn) <+ ddt(tslave * V(slave_dn))
            - (1.0 - clear) * pass_dn * (V(master_dn) - V(slave_dn)) + clear * V(slave_dn) * tslave / tclear;

        // ------------------------------------------------------------ window
        // First-order stages, each crossing half way in 0.69 of its time constant, delay DN and REF.
        I(dn_age) <+ ddt(1.44 * tlead * V(dn_age)) - (logic((V(slave_dn) - 0.5) / 0.05) - V(dn_age));
        // While the PFD is held, or the window is off, the delayed REF rests, so
        // that it sets no time steps.
        I(wait1) <+ ddt(0.72 * twait * V(wait1))
            - (window * (1.0 - held) * logic((V(ref, vss) - 0.5 * supply) / vsharp) - V(wait1));
        I(wait2) <+ ddt(0.72 * twait * V(wait2)) - (logic((V(wait1) - 0.5) / 0.05) - V(wait2));
        open_late = logic((0.35 - V(wait2)) / 0.05);
        pass_late = logic((V(wait2) - 0.65) / 0.05);
        busy = 1.0 - (1.0 - V(slave_up)) * (1.0 - V(slave_dn)) * (1.0 - logic((V(slave_early) - 0.5) / 0.05));

        I(master_early) <+ ddt(tmaster * V(master_early))
            - open_up * (logic((V(dn_age) - 0.5) / 0.05) - V(master_early));
        I(slave_early) <+ ddt(tslave * V(slave_early)) - pass_up * (V(master_early) - V(slave_early));
        I(master_late) <+ ddt(tmaster * V(master_late)) - open_late * (busy - V(master_late));
        I(slave_late) <+ ddt(tslave * V(slave_late)) - pass_late * (V(master_late) - V(slave_late));

        V(up, vss) <+ supply * V(slave_up);
        V(dn, vss) <+ supply * V(slave_dn);
        V(miss, vss) <+ supply * logic((V(slave_late) - 0.5) / 0.02);
    end

endmodule
