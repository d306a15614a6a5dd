// ============================================================================
// lock_detect_tb.sv  lock and loss at a fixed FB rate
// ============================================================================
`timescale 1ns / 1fs

module lock_detect_tb;

    localparam real FREF = 0.125;           // GHz

    logic        ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b0;
    logic        write = 1'b0;
    logic [2:0]  address = '0;
    logic [19:0] write_data = '0;
    logic [19:0] read_data;
    logic        bias_en, hold, pump_en, preset, sel1, sel0;
    logic [2:0]  pump_code;
    logic [3:0]  band, p;
    logic        searching, band_found, lock, loss, cal_fail;

    int          ratio, offset_ppm, step_ppm, run_ns, step_ns, slip_ns, again_ns;
    real         vco_ghz, vco_phase;
    real         first_lock = -1.0, last_lock_fall = -1.0, first_loss = -1.0, loss_after_again = -1.0;
    real         again_at = -1.0;

    pll_ctrl dut (.*);

    // ------------------------------------------------------------ clocks
    // The VCO runs at the written ratio times REF, moved by offset_ppm and
    // by step_ppm from step_ns on. FB rises after 16 + P VCO cycles, and a
    // slip holds FB back by two whole cycles.
    always #4.0 ref_clk = !ref_clk;

    initial begin
        #1.3;
        forever begin
            vco_ghz = FREF * ratio / 1048576.0 * (1.0 + 1e-6 * offset_ppm);
            if (step_ns > 0 && $realtime >= step_ns) vco_ghz = vco_ghz * (1.0 + 1e-6 * step_ppm);
            #(0.5 * (16 + ((^p) === 1'bx ? 0 : p)) / vco_ghz) fb_clk = 1'b1;
            #(0.5 * (16 + ((^p) === 1'bx ? 0 : p)) / vco_ghz) fb_clk = 1'b0;
            if (slip_ns > 0 && $realtime >= slip_ns) begin
                slip_ns = 0;
                #(2.0 * (16 + p) / vco_ghz);
            end
        end
    end

    // ------------------------------------------------------------ bus
    task automatic write_register(logic [2:0] where, logic [19:0] value);
        @(negedge ref_clk);
        write      = 1'b1;
        address    = where;
        write_data = value;
        @(negedge ref_clk);
        write      = 1'b0;
    endtask

    // ------------------------------------------------------------ events
    always @(posedge lock) if (first_lock < 0) first_lock = $realtime;
    always @(negedge lock) if (first_lock >= 0) last_lock_fall = $realtime;
    always @(posedge loss) begin
        if (first_loss < 0) first_loss = $realtime;
        if (again_at > 0 && $realtime > again_at) loss_after_again = $realtime;
    end

    // ------------------------------------------------------------ run
    initial begin
        if (!$value$plusargs("ratio=%d", ratio))        $fatal(1, "no +ratio");
        if (!$value$plusargs("offset_ppm=%d", offset_ppm)) offset_ppm = 0;
        if (!$value$plusargs("step_ppm=%d", step_ppm))  step_ppm = 0;
        if (!$value$plusargs("step_ns=%d", step_ns))    step_ns = 0;
        if (!$value$plusargs("slip_ns=%d", slip_ns))    slip_ns = 0;
        if (!$value$plusargs("again_ns=%d", again_ns))  again_ns = 0;
        if (!$value$plusargs("run_ns=%d", run_ns))      $fatal(1, "no +run_ns");

        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        write_register(3'd1, 20'(ratio >> 20));
        write_register(3'd2, 20'(ratio));
        write_register(3'd3, 20'h10 | 20'd8);
        write_register(3'd0, 20'd1);

        if (again_ns > 0) begin
            #(again_ns - $realtime);
            again_at = $realtime;
            write_register(3'd0, 20'd1);
            repeat (4) @(posedge ref_clk);
            $display("after_again lock=%0d loss=%0d", lock, loss);
            first_lock = -1.0;
        end
        #(run_ns - $realtime);
        $display("result first_lock_ns=%0.1f last_lock_fall_ns=%0.1f first_loss_ns=%0.1f loss_after_again_ns=%0.1f lock=%0d loss=%0d",
                 first_lock, last_lock_fall, first_loss, loss_after_again, lock, loss);
        $finish;
    end

endmodule
