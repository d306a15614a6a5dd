// ============================================================================
// mash11.sv  MASH 1-1 modulator of the fractional divider
// ============================================================================
`timescale 1ns / 1ps

module mash11 (
    input  logic        clk,        // FB
    input  logic        rst_n,      // released synchronously to FB
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic        dither_en,
    output logic [3:0]  p
);

    localparam logic [14:0] SEED = 15'h2B6D;

    logic [14:0] lfsr;
    logic        dither;
    logic [19:0] acc1, acc2;
    logic        carry1, carry1_d, carry2, carry2_d;
    logic [20:0] sum1, sum2;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [5:0]  word;
    /* verilator lint_on UNUSEDSIGNAL */

    // ------------------------------------------------------------ accumulators
    // The dither is held off for an integer ratio, so that its word stays
    // constant and puts no tone on the divider phase.
    assign dither = dither_en && n_frac != '0;

    // Stage 2 adds the registered residue of stage 1, so the stage 1 carry is
    // delayed once to stay aligned with it.
    assign sum1 = {1'b0, acc1} + {1'b0, n_frac} + {20'd0, dither & lfsr[0]};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr     <= SEED;
            acc1     <= '0;
            acc2     <= '0;
            carry1   <= 1'b0;
            carry1_d <= 1'b0;
            carry2   <= 1'b0;
            carry2_d <= 1'b0;
        end else begin
            lfsr               <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            {carry1, acc1}     <= sum1;
            {carry2, acc2}     <= sum2;
            carry1_d           <= carry1;
            carry2_d           <= carry2;
        end
    end

    // ------------------------------------------------------------ divider word
    // y = carry1_d + carry2 - carry2_d lies in -1..+2, so P = n_int - 16 + y.
    assign word = {1'b0, n_int} - 6'd16 + {5'd0, carry1_d} + {5'd0, carry2} - {5'd0, carry2_d};

    // The 2/3 cells read P around the FB rising edge, so P moves on the falling
    // edge only. Reset gives P = 0, which is ratio 16.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) p <= 4'd0;
        else        p <= word[3:0];
    end

endmodule
