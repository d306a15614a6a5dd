// ============================================================================
// lock_detect_tb.sv  lock, loss and REF watchdog of pll_ctrl
// ============================================================================
`timescale 1ns / 1fs

module lock_detect_tb;

    localparam real FREF = 0.125;           // GHz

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

    int          ratio, offset_ppm, step_ppm, run_ns, step_ns, slip_ns, again_ns;
    int          phase_ps, lead_ps, lag_ps, stop_ns, gap_ns, stop_level, sweep_ps, sweep_ns, track;
    real         vco_ghz, next_fb, period;
    real         first_lock = -1.0, last_lock_fall = -1.0, first_loss = -1.0, loss_after_again = -1.0;
    real         again_at = -1.0, last_ref = -1.0, origin = -1.0, first_cal_fail = -1.0, release_at = -1.0;
    int          steps = 0;
    int          misses = 0, trips = 0, restarts = 0, loss_fb_cycles = -1, fb_since_ref = 0, hold_in_gap = -1;
    logic        align = 1'b0, stopped = 1'b0;
    logic        up_high = 1'b0, dn_high = 1'b0, early;
    real         dn_since, up_since, pair_error = 0.0;

    pll_ctrl dut (.*);

    // ------------------------------------------------------------ REF
    // REF rises at 4 ns + k 8 ns. A stop holds it at stop_level, reached by
    // an ordinary edge, from stop_ns for gap_ns (for good when gap_ns is 0),
    // and it resumes in its old phase.
    logic nominal = 1'b0;

    initial begin
        forever begin
            #4.0;
            nominal = !nominal;
            stopped = stop_ns > 0 && $realtime >= stop_ns && (gap_ns == 0 || $realtime < stop_ns + gap_ns);
            if (!stopped || nominal == stop_level) ref_clk = nominal;
        end
    end

    always @(posedge ref_clk) begin
        last_ref     = $realtime;
        fb_since_ref = 0;
    end

    // ------------------------------------------------------------ FB
    // The VCO runs at the written ratio times REF, moved by offset_ppm and
    // by step_ppm from step_ns on. Each FB cycle holds 16 + P VCO cycles. At
    // each release, once the modulator runs, the next FB edge is put phase_ps
    // after a REF edge and the PFD cleared, as a loop would hold them, and
    // sweep_ps is added every sweep_ns after that. With track set, each FB
    // edge then moves by a 32nd of the PFD's last error from phase_ps, so the
    // modulator's excursion centres there and a wrong PFD state slips out, as
    // in a locked loop. A slip holds FB back by two whole cycles.
    initial begin
        next_fb = 1.3;
        forever begin
            #(next_fb - $realtime);
            vco_ghz = FREF * ratio / 1048576.0 * (1.0 + 1e-6 * offset_ppm);
            if (step_ns > 0 && $realtime >= step_ns) vco_ghz = vco_ghz * (1.0 + 1e-6 * step_ppm);
            period = (16 + ((^p) === 1'bx ? 0 : p)) / vco_ghz;
            fb_clk = 1'b1;
            next_fb = next_fb + period;
            if (align) begin
                align   = 1'b0;
                next_fb = 4.0 + 8.0 * $ceil(($realtime + 4.0) / 8.0) + 1e-3 * phase_ps;
                origin  = $realtime;
                steps   = 0;
                up_high <= 1'b0;
                dn_high <= 1'b0;
            end
            if (track && origin >= 0) next_fb = next_fb - (pair_error - 1e-3 * phase_ps) / 32.0;
            if (sweep_ns > 0 && origin >= 0 && $realtime - origin >= sweep_ns * (steps + 1)) begin
                steps++;
                next_fb = next_fb + 1e-3 * sweep_ps;
            end
            if (slip_ns > 0 && $realtime >= slip_ns) begin
                slip_ns = 0;
                next_fb = next_fb + 2.0 * period;
            end
            #(0.5 * period) fb_clk = 1'b0;
        end
    end

    always @(posedge dut.modulator_run) begin
        repeat (2) @(posedge fb_clk);
        align = 1'b1;
    end

    always @(posedge fb_clk) fb_since_ref++;

    // ------------------------------------------------------------ PFD window
    // A cycle misses when FB led its REF edge by more than lead_ps, or UP is
    // still high lag_ps after the REF edge; the limits are those that the
    // detector bench measures on the transistor block. Hold keeps the PFD
    // in reset.
    always @(posedge fb_clk) begin
        if (hold) begin
            up_high = 1'b0;
            dn_high = 1'b0;
        end else if (up_high) begin
            up_high    = 1'b0;
            pair_error = $realtime - up_since;
        end else if (!dn_high) begin
            dn_high  = 1'b1;
            dn_since = $realtime;
        end
    end

    always @(posedge ref_clk) begin
        early = !hold && dn_high && $realtime - dn_since > 1e-3 * lead_ps;
        if (hold) begin
            up_high = 1'b0;
            dn_high = 1'b0;
        end else if (dn_high) begin
            dn_high    = 1'b0;
            pair_error = dn_since - $realtime;
        end else begin
            up_high  = 1'b1;
            up_since = $realtime;
        end
        #(1e-3 * lag_ps);
        miss = early || up_high && !hold;
        if (miss && pump_en) misses++;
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
        if (stopped && loss_fb_cycles < 0) loss_fb_cycles = fb_since_ref;
    end

    always @(posedge cal_fail) if (first_cal_fail < 0) first_cal_fail = $realtime;
    always @(posedge pump_en)  if (release_at < 0) release_at = $realtime;
    always @(dut.detector.gap_toggle) if (rst_n) trips++;
    always @(posedge dut.detector.restart) restarts++;
    always @(negedge stopped) hold_in_gap = hold;

    // ------------------------------------------------------------ run
    initial begin
        if (!$value$plusargs("ratio=%d", ratio))        $fatal(1, "no +ratio");
        if (!$value$plusargs("run_ns=%d", run_ns))      $fatal(1, "no +run_ns");
        if (!$value$plusargs("lead_ps=%d", lead_ps))    $fatal(1, "no +lead_ps");
        if (!$value$plusargs("lag_ps=%d", lag_ps))      $fatal(1, "no +lag_ps");
        if (!$value$plusargs("phase_ps=%d", phase_ps))  $fatal(1, "no +phase_ps");
        if (!$value$plusargs("offset_ppm=%d", offset_ppm)) offset_ppm = 0;
        if (!$value$plusargs("step_ppm=%d", step_ppm))  step_ppm = 0;
        if (!$value$plusargs("step_ns=%d", step_ns))    step_ns = 0;
        if (!$value$plusargs("slip_ns=%d", slip_ns))    slip_ns = 0;
        if (!$value$plusargs("again_ns=%d", again_ns))  again_ns = 0;
        if (!$value$plusargs("stop_ns=%d", stop_ns))    stop_ns = 0;
        if (!$value$plusargs("gap_ns=%d", gap_ns))      gap_ns = 0;
        if (!$value$plusargs("stop_level=%d", stop_level)) stop_level = 0;
        if (!$value$plusargs("sweep_ps=%d", sweep_ps))  sweep_ps = 0;
        if (!$value$plusargs("sweep_ns=%d", sweep_ns))  sweep_ns = 0;
        if (!$value$plusargs("track=%d", track))        track = 0;
        if (lag_ps <= 0 || lag_ps >= 8000 || lead_ps < 0) $fatal(1, "window limits out of range");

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
        $display({"result first_lock_ns=%0.1f last_lock_fall_ns=%0.1f first_loss_ns=%0.1f loss_after_again_ns=%0.1f ",
                  "lock=%0d loss=%0d cal_fail=%0d hold=%0d misses=%0d trips=%0d restarts=%0d loss_fb_cycles=%0d ",
                  "hold_in_gap=%0d release_ns=%0.1f first_cal_fail_ns=%0.1f"},
                 first_lock, last_lock_fall, first_loss, loss_after_again, lock, loss, cal_fail, hold, misses, trips,
                 restarts, loss_fb_cycles, hold_in_gap, release_at, first_cal_fail);
        $finish;
    end

endmodule
