// ============================================================================
// lock_detect.sv  running FB - REF count, lock and sticky loss
// ============================================================================
`timescale 1ns / 1ps

module lock_detect (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    input  logic clear,             // REF pulse, with each start
    input  logic run,               // REF level, from release
    output logic lock,
    output logic loss
);

    localparam int LOCK_CYCLES = 256;
    localparam int BASE_CYCLES = 12;

    logic [1:0]  run_sync;
    logic [15:0] fb_count, fb_gray;

    logic [15:0] gray_meta, gray_sync, fb_binary, fb_seen;
    logic [15:0] ref_count, ref_late, ref_seen;
    logic [15:0] offset, base, difference;
    logic [3:0]  warm;
    logic        based;
    logic [8:0]  stable;
    logic        near, far;

    // ------------------------------------------------------------ FB count
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            run_sync <= '0;
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            run_sync <= {run_sync[0], run};
            fb_count <= run_sync[1] ? fb_count + 16'd1 : 16'd0;
            fb_gray  <= fb_count ^ (fb_count >> 1);
        end
    end

    // ------------------------------------------------------------ crossing
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            fb_seen   <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
            fb_seen   <= fb_binary;
        end
    end

    for (genvar i = 0; i < 16; i++) begin : gray_to_binary
        assign fb_binary[i] = ^gray_sync[15:i];
    end

    // ------------------------------------------------------------ REF count
    // The FB count reaches REF three flops late, so it is compared with the
    // REF count of two cycles before. Its start is later than REF's by the
    // run synchronizer, so the difference is taken against a base read a few
    // cycles after release. Each subtraction has its own register stage to
    // keep the REF paths short.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count <= '0;
            ref_late  <= '0;
            ref_seen  <= '0;
            offset    <= '0;
            warm      <= '0;
            based     <= 1'b0;
            base      <= '0;
        end else if (clear || !run) begin
            ref_count <= '0;
            ref_late  <= '0;
            ref_seen  <= '0;
            offset    <= '0;
            warm      <= '0;
            based     <= 1'b0;
            base      <= '0;
        end else begin
            ref_count <= ref_count + 16'd1;
            ref_late  <= ref_count;
            ref_seen  <= ref_late;
            offset    <= fb_seen - ref_seen;
            if (!based) begin
                warm <= warm + 4'd1;
                if (warm == 4'(BASE_CYCLES)) begin
                    based <= 1'b1;
                    base  <= offset;
                end
            end
        end
    end

    assign difference = offset - base;
    assign near = difference == 16'd0 || difference == 16'd1 || difference == 16'hFFFF;
    assign far  = !near;

    // ------------------------------------------------------------ lock and loss
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            stable <= '0;
            lock   <= 1'b0;
            loss   <= 1'b0;
        end else if (clear || !run || !based) begin
            stable <= '0;
            lock   <= 1'b0;
            if (clear) loss <= 1'b0;
        end else if (far) begin
            stable <= '0;
            if (lock) loss <= 1'b1;
            lock   <= 1'b0;
        end else if (stable == 9'(LOCK_CYCLES - 1)) begin
            lock <= !loss;
        end else begin
            stable <= stable + 9'd1;
        end
    end

endmodule
