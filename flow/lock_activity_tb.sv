// ============================================================================
// lock_activity_tb.sv  locked-state waveform of pll_ctrl for power
// ============================================================================
`timescale 1ns / 1fs

module lock_activity_tb;

    localparam real FREF      = 0.125;      // GHz
    localparam real SETTLE_NS = 1000.0;     // from lock to the window
    localparam real WINDOW_NS = 16000.0;
    localparam real LIMIT_NS  = 20000.0;    // from start to lock

    logic        ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b0;
    logic        miss = 1'b0;
    logic        write = 1'b0;
    logic [2:0]  address = '0;
    logic [19:0] write_data = '0;
    logic [19:0] read_data;
    logic        bias_en, hold, pump_en, preset, sel1, sel0;
    logic [3:0]  band, p;
    logic [2:0]  pump_code;
    logic        searching, band_found, lock, loss, cal_fail;

    string       dump = "lock_activity.vcd";
    real         ratio, vco_ghz, period, window_start;

    pll_ctrl dut (.*);

    // ------------------------------------------------------------ REF
    always #4.0 ref_clk = !ref_clk;

    // ------------------------------------------------------------ FB
    // An ideal oscillator at the written ratio times REF. Each FB cycle
    // holds 16 + P of its cycles, so FB runs at ratio 16 until the modulator
    // is released and at REF on average after. P reads as 0 while it is
    // unknown before the first reset edge.
    initial begin
        ratio   = 28.0 + 838861.0 / 1048576.0;
        vco_ghz = FREF * ratio;
        #1.3;
        forever begin
            period = (16 + ((^p) === 1'bx ? 0 : p)) / vco_ghz;
            fb_clk = 1'b1;
            #(0.5 * period);
            fb_clk = 1'b0;
            #(0.5 * period);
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
        address    = '0;
        write_data = '0;
    endtask

    // ------------------------------------------------------------ sequence
    // Band 8 is forced, so the run goes from bias straight to release. The
    // search takes no part in the locked state, where it is idle either way.
    initial begin
        void'($value$plusargs("dump=%s", dump));
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        write_register(3'd3, 20'h18);
        write_register(3'd0, 20'd1);

        fork
            wait (lock);
            #(LIMIT_NS);
        join_any
        disable fork;
        if (!lock) begin
            $display("lock_activity no lock within %0.0f ns", LIMIT_NS);
            $finish;
        end

        #(SETTLE_NS);
        window_start = $realtime;
        $dumpfile(dump);
        $dumpvars(0, dut);
        #(WINDOW_NS);
        $dumpflush;
        if (!lock || loss || cal_fail) begin
            $display("lock_activity lock lost in the window");
            $finish;
        end
        $display("lock_activity window_ns %0.1f %0.1f", window_start, $realtime);
        $finish;
    end

endmodule
