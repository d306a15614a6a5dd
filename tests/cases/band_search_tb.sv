// ============================================================================
// band_search_tb.sv  search, restart and time-out on a behavioural oscillator
// ============================================================================
`timescale 1ns / 1fs

module band_search_tb;

    localparam int    POINTS = 5;
    localparam real   VDD    = 1.2;
    localparam real   MARGIN = 0.3;
    localparam real   FREF   = 0.125;       // GHz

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

    real         table_v [16][POINTS];
    real         table_f [16][POINTS];
    string       table_path;
    int          targets, seed, low_frac, high_frac, offset_ppm;

    pll_ctrl dut (.*);

    // ------------------------------------------------------------ clocks
    always #4.0 ref_clk = !ref_clk;

    function automatic real vctrl_of(logic high, logic mid);
        if (mid)  return VDD / 2;
        if (high) return VDD - MARGIN;
        return MARGIN;
    endfunction

    function automatic real frequency(int code, real vctrl);
        int k;
        for (k = 0; k < POINTS - 2 && vctrl > table_v[code][k + 1]; k++) ;
        return table_f[code][k] + (table_f[code][k + 1] - table_f[code][k])
             * (vctrl - table_v[code][k]) / (table_v[code][k + 1] - table_v[code][k]);
    endfunction

    // FB divides by 16 + P, and P moves only after release.
    real fb_half;
    initial begin
        #($urandom(seed) % 1000 * 0.001);
        forever begin
            if ((^{band, p, sel1, sel0}) === 1'bx) fb_half = 2.0;
            else fb_half = 0.5 * (16 + p) / frequency(band, vctrl_of(sel1, sel0))
                         / (1.0 + (pump_en ? offset_ppm * 1e-6 : 0.0));
            #(fb_half) fb_clk = !fb_clk;
        end
    end

    always @(posedge ref_clk) if (dut.count_done && $test$plusargs("trace"))
        $display("  band %0d tap %b long %0d count %0d", dut.search_band, dut.search_tap, dut.long_window, dut.count);

    // ------------------------------------------------------------ table
    task automatic read_table();
        int    handle, code, count [16];
        real   vctrl, hz;
        string line;
        handle = $fopen(table_path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", table_path);
        foreach (count[i]) count[i] = 0;
        while ($fgets(line, handle)) begin
            if ($sscanf(line, "%d,%f,%f", code, vctrl, hz) == 3 && code >= 0 && code < 16 && count[code] < POINTS) begin
                table_v[code][count[code]] = vctrl;
                table_f[code][count[code]] = hz * 1e-9;
                count[code]++;
            end
        end
        $fclose(handle);
        foreach (count[i]) if (count[i] != POINTS) $fatal(1, "band %0d has %0d points", i, count[i]);
    endtask

    // ------------------------------------------------------------ bus
    task automatic write_register(logic [2:0] where, logic [19:0] value);
        @(negedge ref_clk);
        write      = 1'b1;
        address    = where;
        write_data = value;
        @(negedge ref_clk);
        write      = 1'b0;
    endtask

    // ------------------------------------------------------------ status
    // The first start's search target and the time of each start bit
    longint   first, last, ratio, again_ratio;
    int       cycles, again_ns, override_band;
    realtime  started;
    logic     found_seen = 1'b0, lock_seen = 1'b0;

    always @(posedge ref_clk) begin
        if (band_found) found_seen <= 1'b1;
        if (lock)       lock_seen  <= 1'b1;
    end

    task automatic write_ratio(longint value);
        write_register(3'd1, 20'(value >> 20));
        write_register(3'd2, 20'(value));
    endtask

    task automatic write_start();
        write_register(3'd0, 20'd1);
        started = $realtime;
    endtask

    task automatic wait_result(int limit);
        repeat (2) @(posedge ref_clk);
        cycles = 0;
        while (!(band_found || cal_fail) && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    // ------------------------------------------------------------ restart
    // A single start of the second ratio, then a start of the first ratio and
    // a second start again_ns later, with the second ratio loaded meanwhile.
    // Both must end alike.
    task automatic restart_case();
        realtime first_start;
        int      single_band, single_tap, single_fail, single_cycles;
        write_ratio(again_ratio);
        write_start();
        wait_result(4000);
        single_band   = band;
        single_tap    = {sel1, sel0};
        single_fail   = cal_fail;
        single_cycles = cycles;
        repeat (5) @(posedge ref_clk);

        write_ratio(first);
        write_start();
        first_start = started;
        write_ratio(again_ratio);
        while ($realtime < first_start + again_ns) @(negedge ref_clk);
        write_start();
        wait_result(4000);
        $display("restart again_ns=%0d single_band=%0d single_tap=%0d single_fail=%0d single_cycles=%0d band=%0d tap=%0d cal_fail=%0d cycles=%0d found=%0d",
                 again_ns, single_band, single_tap, single_fail, single_cycles, band, {sel1, sel0}, cal_fail, cycles,
                 band_found);
    endtask

    // ------------------------------------------------------------ no lock
    // The oscillator is held at its tap voltage, in a forced or a searched
    // band, and moved offset_ppm after release, so the loop never locks.
    // The sequencer must end in cal_fail.
    task automatic unlocked_case();
        realtime released_at;
        write_ratio(first);
        write_register(3'd3, override_band >= 0 ? 20'(16 + override_band) : 20'd0);
        write_start();
        while (!pump_en && !cal_fail && $realtime < started + 20000) @(posedge ref_clk);
        released_at = $realtime;
        while (!cal_fail && !lock && $realtime < released_at + 40000) @(posedge ref_clk);
        cycles = pump_en || cal_fail ? int'(($realtime - released_at) / 8.0) : -1;
        repeat (20) @(posedge ref_clk);
        $display("unlocked override=%0d band=%0d cycles=%0d found_seen=%0d lock=%0d lock_seen=%0d cal_fail=%0d",
                 override_band, band, cycles, found_seen, lock, lock_seen, cal_fail);
    endtask

    // ------------------------------------------------------------ run
    initial begin
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
        if (!$value$plusargs("targets=%d", targets))  targets = 100;
        if (!$value$plusargs("seed=%d", seed))        seed = 1;
        if (!$value$plusargs("first=%d", low_frac))   $fatal(1, "no +first");
        if (!$value$plusargs("last=%d", high_frac))   high_frac = low_frac;
        if (!$value$plusargs("again_ns=%d", again_ns)) again_ns = -1;
        if (!$value$plusargs("override=%d", override_band)) override_band = -1;
        if (!$value$plusargs("offset_ppm=%d", offset_ppm)) offset_ppm = 0;
        read_table();
        first       = low_frac;
        last        = high_frac;
        again_ratio = high_frac;

        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);

        if (again_ns >= 0) begin
            restart_case();
        end else if ($test$plusargs("unlocked")) begin
            unlocked_case();
        end else begin
            for (int i = 0; i < targets; i++) begin
                ratio = first + (last - first) * i / (targets > 1 ? targets - 1 : 1);
                write_ratio(ratio);
                write_start();
                wait_result(4000);
                $display("search ratio=%0d band=%0d cal_fail=%0d cycles=%0d", ratio, band, cal_fail, cycles);
                repeat ($urandom(seed) % 7 + 3) @(posedge ref_clk);
            end
        end
        $display("sweep done");
        $finish;
    end

endmodule
