// ============================================================================
// band_search.sv  binary band search with neighbour compare
// ============================================================================
`timescale 1ns / 1ps

module band_search #(
    parameter int BAND_SETTLE = 16,     // REF cycles after a band change
    parameter int TAP_SETTLE  = 32,     // REF cycles after a preset tap change
    // An end band must beat the target at its preset edge by the frozen band's
    // drift from -40 C, 1.26 V to 125 C, 1.14 V (58.8 MHz at slow) and 0.2 of
    // a bank step (28.9 MHz), in units of the target's 20-bit fraction.
    parameter logic [27:0] EDGE_MARGIN = 28'd541736
) (
    input  logic        clk,            // REF
    input  logic        rst_n,
    input  logic        start,          // restarts from any state
    input  logic        abort,          // back to idle, with no done
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,

    output logic        count_start,
    output logic        count_abort,
    output logic        long_window,
    input  logic        count_done,
    input  logic [10:0] count,

    output logic [3:0]  band,
    output logic [1:0]  tap,            // {sel1, sel0}
    output logic        done,
    output logic        cal_fail
);

    // Band code 15 is the lowest frequency and code 0 the highest.
    localparam logic [1:0] TAP_LOW  = 2'b00;
    localparam logic [1:0] TAP_MID  = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b10;

    typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, NEIGHBOUR, CHOOSE, EDGE, JUDGE} state_t;

    state_t      state;
    logic [5:0]  wait_cycles;
    logic [1:0]  bit_index;
    logic        searching_bits;
    logic [3:0]  code;
    logic [3:0]  first_code, second_code;
    logic [10:0] first_count, second_count;
    logic [27:0] target, scaled, first_scaled, second_scaled;
    logic [27:0] first_distance, second_distance;
    logic        reaches, first_reaches, take_second;
    logic [3:0]  chosen_code;
    logic [27:0] chosen_scaled;
    logic        busy, search_clk;

    // ------------------------------------------------------------ compare
    // A count at ratio 16 over 2^w REF cycles is N * 2^(w - 4), so it is
    // scaled by 2^(24 - w) onto the 20-bit fraction of the target ratio.
    assign target        = {3'd0, n_int, n_frac};
    assign scaled        = long_window ? {1'b0, count, 16'd0} : {count, 17'd0};
    assign reaches       = scaled >= target;
    assign first_scaled  = {1'b0, first_count, 16'd0};
    assign second_scaled = {1'b0, second_count, 16'd0};

    assign first_distance  = first_scaled  >= target ? first_scaled  - target : target - first_scaled;
    assign second_distance = second_scaled >= target ? second_scaled - target : target - second_scaled;

    assign first_reaches = first_scaled >= target;
    assign take_second   = second_distance < first_distance;
    assign chosen_code   = take_second ? second_code : first_code;
    assign chosen_scaled = take_second ? second_scaled : first_scaled;

    // A window still open when the search starts again or stops is dropped
    // by the counter, so no count from before reaches the new search.
    assign count_abort = start || abort;

    // ------------------------------------------------------------ clock gate
    // Idle, the search holds its result and waits for a start or an abort.
    // The done and count_start pulses must still be ended.
    assign busy = start || abort || state != IDLE || done || count_start;

    clock_gate gate (.clk, .enable (busy), .gated_clk (search_clk));

    // ------------------------------------------------------------ sequence
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            wait_cycles    <= '0;
            bit_index      <= '0;
            searching_bits <= 1'b0;
            code           <= 4'd0;
            band           <= 4'd8;
            tap            <= TAP_MID;
            long_window    <= 1'b0;
            count_start    <= 1'b0;
            first_code     <= '0;
            second_code    <= '0;
            first_count    <= '0;
            second_count   <= '0;
            done           <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            // The sequencer aborts the search with each start bit and starts
            // it again after bias, so its done comes only from that search.
            if (start || abort) begin
                state          <= IDLE;
                if (start) state <= SETTLE;
                wait_cycles    <= 6'(BAND_SETTLE);
                bit_index      <= 2'd3;
                searching_bits <= start;
                code           <= 4'd0;
                band           <= 4'd8;
                tap            <= TAP_MID;
                long_window    <= 1'b0;
                cal_fail       <= 1'b0;
            end else case (state)
                IDLE: ;

                SETTLE: begin
                    if (wait_cycles == 6'd0) begin
                        state       <= MEASURE;
                        count_start <= 1'b1;
                    end else begin
                        wait_cycles <= wait_cycles - 6'd1;
                    end
                end

                MEASURE: begin
                    if (count_done && searching_bits)     state <= DECIDE;
                    else if (count_done && tap == TAP_MID) state <= CHOOSE;
                    else if (count_done)                   state <= JUDGE;
                end

                // Successive approximation from the MSB at the mid preset
                DECIDE: begin
                    if (reaches) code[bit_index] <= 1'b1;
                    if (bit_index != 2'd0) begin
                        state       <= SETTLE;
                        wait_cycles <= 6'(BAND_SETTLE);
                        bit_index   <= bit_index - 2'd1;
                        band        <= code | (reaches ? 4'(1 << bit_index) : 4'd0) | 4'(1 << (bit_index - 2'd1));
                        long_window <= bit_index == 2'd1;
                    end else begin
                        searching_bits <= 1'b0;
                        first_code     <= band;
                        first_count    <= count;
                        state          <= NEIGHBOUR;
                    end
                end

                // The neighbour on the target's side of the last trial
                NEIGHBOUR: begin
                    if (!first_reaches) begin
                        second_code <= first_code - 4'd1;
                        band        <= first_code - 4'd1;
                        state       <= SETTLE;
                        wait_cycles <= 6'(BAND_SETTLE);
                    end else if (first_code != 4'd15) begin
                        second_code <= first_code + 4'd1;
                        band        <= first_code + 4'd1;
                        state       <= SETTLE;
                        wait_cycles <= 6'(BAND_SETTLE);
                    end else begin
                        second_count <= first_count;
                        second_code  <= first_code;
                        state        <= EDGE;
                    end
                end

                CHOOSE: begin
                    second_count <= count;
                    state        <= EDGE;
                end

                // An end band whose target lies beyond it is counted again at
                // the preset edge on the target's side, and must pass the
                // target there by EDGE_MARGIN. A target between an end band and
                // its neighbour is served as in any other band.
                EDGE: begin
                    band <= chosen_code;
                    if (chosen_code == 4'd15 && chosen_scaled > target || chosen_code == 4'd0 && chosen_scaled < target) begin
                        tap         <= chosen_scaled > target ? TAP_LOW : TAP_HIGH;
                        state       <= SETTLE;
                        wait_cycles <= 6'(TAP_SETTLE);
                    end else begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                JUDGE: begin
                    cal_fail <= tap == TAP_LOW ? scaled + EDGE_MARGIN > target : scaled < target + EDGE_MARGIN;
                    state    <= IDLE;
                    done     <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
