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
    logic        carry1, carry2;
    logic [20:0] sum1, sum2;
    logic [2:0]  shift, shift_next;

    // ------------------------------------------------------------ accumulators
    // The dither is held off for an integer ratio, so that its word stays
    // constant and puts no tone on the divider phase.
    assign dither = dither_en && n_frac != '0;

    // Stage 2 adds the registered residue of stage 1, so the stage 1 carry is
    // delayed once to stay aligned with it.
    assign sum1 = {1'b0, acc1} + {1'b0, n_frac} + {20'd0, dither & lfsr[0]};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};

    // The word's shift y = carry1 delayed + carry2 - carry2 delayed, from -1
    // to +2, is summed on the rising edge from the carries about to be
    // registered. The falling-edge word then adds only y to the integer
    // part, which fits in the FB high time of a lock cycle.
    assign shift_next = {2'd0, carry1} + {2'd0, sum2[20]} - {2'd0, carry2};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr   <= SEED;
            acc1   <= '0;
            acc2   <= '0;
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            shift  <= '0;
        end else begin
            lfsr           <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            {carry1, acc1} <= sum1;
            {carry2, acc2} <= sum2;
            shift          <= shift_next;
        end
    end

    // ------------------------------------------------------------ divider word
    // P = n_int - 16 + y. The 2/3 cells read P around the FB rising edge, so
    // P moves on the falling edge only. Reset gives P = 0, which is ratio 16.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) p <= 4'd0;
        else        p <= 4'({1'b0, n_int} - 6'd16 + {{3{shift[2]}}, shift});
    end

endmodule
