// ============================================================================
// pll_ctrl_reset_tb.sv  unknown outputs of pll_ctrl after reset
// ============================================================================
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

    logic        ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b0;
    logic        miss = 1'b0;
    logic        write = 1'b0;
    logic [2:0]  address = '0;
    logic [19:0] write_data = '0;
    logic [19:0] read_data;
    logic        bias_en, hold, pump_en, preset, sel1, sel0;
    logic [2:0]  pump_code;
    logic [3:0]  band, p;
    logic        searching, band_found, lock, loss, cal_fail;

    int unknowns = 0;

    pll_ctrl dut (.*);

    logic        ref_stopped = 1'b0, ref_level = 1'b0, nominal = 1'b0;

    // A stop holds REF at ref_level, reached by an ordinary edge.
    always #4.0 begin
        nominal = !nominal;
        if (!ref_stopped || nominal == ref_level) ref_clk = nominal;
    end
    always #2.22 fb_clk  = !fb_clk;

    // ------------------------------------------------------------ check
    // A bit that is x or z makes the reduction unknown.
    task automatic check(string name, logic [31:0] value, int width);
        logic [31:0] mask;
        mask = width == 32 ? '1 : (32'd1 << width) - 32'd1;
        if ((^(value & mask)) === 1'bx) begin
            $display("unknown %s = %b", name, value[19:0]);
            unknowns++;
        end
    endtask

    task automatic check_all(string when);
        check({when, " bias_en"},    32'(bias_en), 1);
        check({when, " hold"},       32'(hold), 1);
        check({when, " pump_en"},    32'(pump_en), 1);
        check({when, " pump_code"},  32'(pump_code), 3);
        check({when, " preset"},     32'(preset), 1);
        check({when, " sel1"},       32'(sel1), 1);
        check({when, " sel0"},       32'(sel0), 1);
        check({when, " band"},       32'(band), 4);
        check({when, " p"},          32'(p), 4);
        check({when, " searching"},  32'(searching), 1);
        check({when, " band_found"}, 32'(band_found), 1);
        check({when, " lock"},       32'(lock), 1);
        check({when, " loss"},       32'(loss), 1);
        check({when, " cal_fail"},   32'(cal_fail), 1);
        for (int where = 0; where < 8; where++) begin
            address = 3'(where);
            #0.1;
            check($sformatf("%s read_data at %0d", when, where), 32'(read_data), 20);
        end
    endtask

    // ------------------------------------------------------------ sequence
    initial begin
        repeat (4) @(posedge ref_clk);
        #1 check_all("in reset");
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        #1 check_all("after reset");

        // REF stopped low, stopped high and stopped for good, in a sequence
        @(negedge ref_clk);
        write      = 1'b1;
        address    = 3'd0;
        write_data = 20'd1;
        @(negedge ref_clk);
        write      = 1'b0;
        #100;
        ref_level   = 1'b0;
        ref_stopped = 1'b1;
        #200 check_all("REF stopped low");
        ref_stopped = 1'b0;
        #200;
        ref_level   = 1'b1;
        ref_stopped = 1'b1;
        #200 check_all("REF stopped high");
        ref_stopped = 1'b0;
        #200;
        ref_level   = 1'b0;
        ref_stopped = 1'b1;
        #2000 check_all("REF stopped for good");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
