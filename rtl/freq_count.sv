// ============================================================================
// freq_count.sv  FB edge counter over a REF-timed window
// ============================================================================
`timescale 1ns / 1ps

module freq_count (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        fb_clk,
    input  logic        fb_rst_n,
    input  logic        start,          // REF pulse
    input  logic        long_window,    // 256 REF cycles when set, else 128
    output logic        done,           // REF pulse, count valid with it
    output logic [10:0] count
);

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

    state_t      state;
    logic [8:0]  cycles;
    logic        window;
    logic        seen;
    logic [1:0]  ready_sync;

    logic [1:0]  window_sync;
    logic        window_fb;
    logic        ready_fb;
    logic [10:0] edges;

    // ------------------------------------------------------------ REF side
    // The window is a level that FB samples through two flops on both of its
    // edges, so the FB window is exactly as long as the REF one to within one
    // FB cycle. The count is read only after FB has shown that it stopped.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state  <= IDLE;
            cycles <= '0;
            window <= 1'b0;
            seen   <= 1'b0;
            done   <= 1'b0;
            count  <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state  <= OPEN;
                    cycles <= long_window ? 9'd255 : 9'd127;
                    window <= 1'b1;
                    seen   <= 1'b0;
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
        if (!fb_rst_n) begin
            window_sync <= '0;
            ready_fb    <= 1'b0;
            edges       <= '0;
        end else begin
            window_sync <= {window_sync[0], window};
            ready_fb    <= window_fb;
            if (window_fb) edges <= ready_fb ? edges + 11'd1 : 11'd1;
        end
    end

endmodule
