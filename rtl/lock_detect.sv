// ============================================================================
// lock_detect.sv  lock and sticky loss from count, window and REF
// ============================================================================
`timescale 1ns / 1ps

module lock_detect (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    input  logic clear,             // REF pulse, with each start
    input  logic run,               // REF level, from release
    input  logic miss,              // PFD window flag, REF+window timed
    output logic lock,
    output logic loss,
    output logic parked,            // FB level: REF lost after lock
    output logic restart            // REF pulse: REF back after a gap before lock
);

    localparam int LOCK_CYCLES = 256;
    localparam int BASE_CYCLES = 12;
    localparam int LOSS_MISSES = 4;     // within the last 8 REF cycles
    localparam int SILENT_FB   = 16;    // FB cycles with no REF/4 change
    localparam int SILENT_LOCK = 5;     // the same once lock has been seen

    // The counts wrap, and only their difference is read. It moves by at
    // most a count or two in a REF cycle, so 8 bits alias only after a REF
    // gap of 254 cycles, far past the watchdog's 16 FB edges.
    localparam int COUNT_BITS  = 8;

    typedef logic [COUNT_BITS-1:0] count_t;

    logic [1:0]  run_sync;
    count_t      fb_count, fb_gray;

    count_t      gray_meta, gray_sync, fb_binary;
    count_t      ref_count;
    count_t      offset, base, difference;
    logic [3:0]  warm;
    logic        based;
    logic        pull_in, pull_in_clk;
    logic [8:0]  stable;
    logic        near, far, rebase;

    logic [1:0]  miss_sync;
    logic [7:0]  recent;
    logic [3:0]  recent_misses;
    logic        outside, missing;
    logic        lock_ref, loss_ref;

    logic [1:0]  quarter;
    logic [2:0]  quarter_sync;
    logic [4:0]  silent;
    logic        gap_toggle, trip;
    logic [4:0]  silent_limit;
    logic [1:0]  seen_sync;
    logic [2:0]  gap_sync;
    logic        gap;

    // ------------------------------------------------------------ FB count
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            run_sync <= '0;
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            run_sync <= {run_sync[0], run};
            fb_count <= run_sync[1] ? fb_count + 1'b1 : '0;
            fb_gray  <= fb_count ^ (fb_count >> 1);
        end
    end

    // ------------------------------------------------------------ crossing
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
        assign fb_binary[i] = ^gray_sync[COUNT_BITS-1:i];
    end

    // ------------------------------------------------------------ REF count
    // The FB count reaches REF two flops late, and its start is later than
    // REF's by the run synchronizer. The difference is therefore taken
    // against a base read a few cycles after release, and read again
    // whenever it is off before lock, because a slip or a short REF gap in
    // pull-in would otherwise keep it off for good.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            offset    <= '0;
        end else if (clear || !run) begin
            ref_count <= '0;
            offset    <= '0;
        end else begin
            ref_count <= ref_count + 1'b1;
            offset    <= fb_binary - ref_count;
        end
    end

    // The base and its warm-up count move only before lock or loss.
    assign pull_in = clear || !run || !based || !lock_ref && !loss_ref;

    clock_gate gate (.clk (ref_clk), .enable (pull_in), .gated_clk (pull_in_clk));

    always_ff @(posedge pull_in_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            warm  <= '0;
            based <= 1'b0;
            base  <= '0;
        end else if (clear || !run) begin
            warm  <= '0;
            based <= 1'b0;
            base  <= '0;
        end else if (!based) begin
            warm <= warm + 4'd1;
            if (warm == 4'(BASE_CYCLES)) begin
                based <= 1'b1;
                base  <= offset;
            end
        end else if (rebase) begin
            base <= offset;
        end
    end

    assign difference = offset - base;
    assign near   = difference == count_t'(0) || difference == count_t'(1) || difference == '1;
    assign far    = !near;
    assign rebase = far && !lock_ref && !loss_ref;

    // ------------------------------------------------------------ phase window
    // The PFD block's flag settles a window delay after each REF edge, so it
    // is a whole cycle old when read here. It is synchronized all the same,
    // because the window delay is not timed against the logic.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            miss_sync <= '0;
            recent    <= '0;
        end else begin
            miss_sync <= {miss_sync[0], miss};
            recent    <= run ? {recent[6:0], miss_sync[1]} : 8'd0;
        end
    end

    always_comb begin
        recent_misses = '0;
        for (int i = 0; i < 8; i++) recent_misses += 4'(recent[i]);
    end

    assign outside = miss_sync[1];
    assign missing = recent_misses >= 4'(LOSS_MISSES);

    // ------------------------------------------------------------ lock and loss
    // Lock needs LOCK_CYCLES in a row within one count and inside the window.
    // Once locked, a count two off or repeated misses set the loss, and a REF
    // gap reported by the watchdog does too.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            stable   <= '0;
            lock_ref <= 1'b0;
            loss_ref <= 1'b0;
        end else if (clear || !run || !based) begin
            stable   <= '0;
            lock_ref <= 1'b0;
            if (clear) loss_ref <= 1'b0;
        end else if (gap && (lock_ref || loss_ref)) begin
            stable   <= '0;
            lock_ref <= 1'b0;
            loss_ref <= 1'b1;
        end else if (lock_ref && (far || missing)) begin
            stable   <= '0;
            lock_ref <= 1'b0;
            loss_ref <= 1'b1;
        end else if (!lock_ref && (far || outside)) begin
            stable   <= '0;
            lock_ref <= 1'b0;
        end else if (stable == 9'(LOCK_CYCLES - 1)) begin
            lock_ref <= !loss_ref;
        end else begin
            stable <= stable + 9'd1;
        end
    end

    // ------------------------------------------------------------ REF watchdog
    // REF divided by 4 changes every second REF edge, so FB, which runs near
    // REF in lock, never samples it on two transitions in a row. Once lock has
    // been seen FB stays inside the phase window, where a change reaches the
    // FB side every second or third edge, so five silent edges are enough and
    // DN runs for only about 40 ns before the pump parks. Before lock FB may
    // run far from REF (ratio 16 in the search), and sixteen stand. Every REF
    // register stops with the reference, so the FB side clears lock, holds
    // the pump and shows the loss itself.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) quarter <= '0;
        else            quarter <= quarter + 2'd1;
    end

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            quarter_sync <= '0;
            silent       <= '0;
            gap_toggle   <= 1'b0;
            seen_sync    <= '0;
            parked       <= 1'b0;
        end else begin
            quarter_sync <= {quarter_sync[1:0], quarter[1]};
            seen_sync    <= {seen_sync[0], lock_ref || loss_ref};
            if (quarter_sync[2] != quarter_sync[1]) begin
                silent <= '0;
            end else if (silent != 5'(SILENT_FB)) begin
                silent <= silent + 5'd1;
            end
            if (trip) gap_toggle <= !gap_toggle;
            if (!run_sync[1])              parked <= 1'b0;
            else if (trip && seen_sync[1]) parked <= 1'b1;
        end
    end

    assign silent_limit = seen_sync[1] ? 5'(SILENT_LOCK) : 5'(SILENT_FB);
    assign trip = quarter_sync[2] == quarter_sync[1] && silent == silent_limit - 5'd1;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) gap_sync <= '0;
        else            gap_sync <= {gap_sync[1:0], gap_toggle};
    end

    assign gap     = gap_sync[2] != gap_sync[1];
    assign restart = gap && !lock_ref && !loss_ref;
    assign lock    = lock_ref && !parked;
    assign loss    = loss_ref || parked;

endmodule
