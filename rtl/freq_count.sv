// ============================================================================
// freq_count.sv  FB edge counter over a REF-timed window
// ============================================================================
`timescale 1ns / 1ps

module freq_count #(
    parameter int DRAIN_CYCLES = 6      // REF cycles, over 4 FB cycles at ratio 16 and the flag's two flops
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        fb_clk,
    input  logic        fb_rst_n,
    input  logic        start,          // REF pulse
    input  logic        abort,          // REF pulse, drops the window
    input  logic        long_window,    // 256 REF cycles when set, else 128
    output logic        done,           // REF pulse, count valid with it
    output logic [10:0] count
);

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE, DRAIN} state_t;

    state_t      state;
    logic [8:0]  cycles;
    logic        window;
    logic        pending;
    logic        seen;
    logic [1:0]  ready_sync;

    logic [1:0]  window_sync;
    logic        window_fb;
    logic        ready_fb;
    logic [10:0] edges;
    logic        window_clk, count_clk;

    // ------------------------------------------------------------ REF side
    // The window is a level that FB samples through two flops on both of its
    // edges, so the FB window is exactly as long as the REF one to within one
    // FB cycle. The count is read only after FB has shown that it stopped.
    // Idle, only a start, a pending start or an abort moves the REF side,
    // and the done pulse must still be ended.
    clock_gate window_gate (
        .clk       (ref_clk),
        .enable    (start || abort || pending || state != IDLE || done),
        .gated_clk (window_clk)
    );

    always_ff @(posedge window_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state   <= IDLE;
            cycles  <= '0;
            window  <= 1'b0;
            pending <= 1'b0;
            seen    <= 1'b0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state   <= DRAIN;
                cycles  <= 9'(DRAIN_CYCLES);
                window  <= 1'b0;
                pending <= 1'b0;
            end else case (state)
                IDLE: if (start || pending) begin
                    state   <= OPEN;
                    cycles  <= long_window ? 9'd255 : 9'd127;
                    window  <= 1'b1;
                    pending <= 1'b0;
                    seen    <= 1'b0;
                end
                OPEN: begin
                    if (ready_sync[1]) seen <= 1'b1;
                    if (cycles == 9'd0) begin
                        state  <= CLOSE;
                        window <= 1'b0;
                    end else begin
                        cycles <= cycles - 9'd1;
                    end
                end
                CLOSE: begin
                    if (ready_sync[1]) seen <= 1'b1;
                    if (!ready_sync[1]) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= seen ? edges : '0;
                    end
                end

                // An aborted window closes with no done. FB must have seen it
                // close before the next one opens, or its edges would carry
                // on from the old count, and a window of one REF cycle may
                // raise the FB flag only after a few FB cycles, so the flag
                // is awaited low only once those have passed.
                DRAIN: begin
                    if (start) pending <= 1'b1;
                    if (cycles != 9'd0)      cycles <= cycles - 9'd1;
                    else if (!ready_sync[1]) state  <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ready_sync <= '0;
        else            ready_sync <= {ready_sync[0], ready_fb};
    end

    // ------------------------------------------------------------ FB side
    assign window_fb = window_sync[1];

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) window_sync <= '0;
        else           window_sync <= {window_sync[0], window};
    end

    // The counter and its flag move only in a window and one cycle after.
    clock_gate count_gate (.clk (fb_clk), .enable (window_fb || ready_fb), .gated_clk (count_clk));

    always_ff @(posedge count_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            ready_fb <= 1'b0;
            edges    <= '0;
        end else begin
            ready_fb <= window_fb;
            if (window_fb) edges <= ready_fb ? edges + 11'd1 : 11'd1;
        end
    end

endmodule
