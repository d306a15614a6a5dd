// ============================================================================
// pll_ctrl.sv  control logic of the clock generator
// ============================================================================
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        miss,           // PFD window flag

    input  logic        write,
    input  logic [2:0]  address,
    input  logic [19:0] write_data,
    output logic [19:0] read_data,

    output logic        bias_en,
    output logic        hold,
    output logic        pump_en,
    output logic [2:0]  pump_code,
    output logic        preset,
    output logic        sel1,
    output logic        sel0,
    output logic [3:0]  band,
    output logic [3:0]  p,

    output logic        searching,
    output logic        band_found,
    output logic        lock,
    output logic        loss,
    output logic        cal_fail
);

    logic [1:0]  ref_reset_sync, fb_reset_sync;
    logic        ref_rst_n, fb_rst_n;

    logic        start, band_override;
    logic [4:0]  n_int;
    logic [19:0] n_frac;
    logic [3:0]  band_code;

    logic [24:0] word_ref, word_fb;
    logic        word_request, word_ack;
    logic [2:0]  request_sync;
    logic        ack_fb;
    logic [1:0]  ack_sync;
    logic        word_clk, load_clk, load;

    logic        search_start, search_done, search_cal_fail;
    logic [3:0]  search_band;
    logic [1:0]  search_tap, tap;
    logic        count_start, count_abort, long_window, count_done;
    logic [10:0] count;

    logic        modulator_on, run, clear;
    logic        sequence_hold, sequence_pump_en, parked, restart;
    logic [1:0]  modulator_sync;
    logic        modulator_run;

    // ------------------------------------------------------------ resets
    // Reset asserts at once and releases two edges later in each domain.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) fb_reset_sync <= '0;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];
    assign fb_rst_n  = fb_reset_sync[1];

    // ------------------------------------------------------------ registers
    regs registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .write,
        .address,
        .write_data,
        .read_data,
        .start,
        .n_int,
        .n_frac,
        .band_code,
        .band_override,
        .pump_code,
        .searching,
        .band_found,
        .lock,
        .loss,
        .cal_fail,
        .band
    );

    // ------------------------------------------------------------ ratio word
    // The word is taken with the start bit and held for the whole run, so
    // the search target and the modulator agree, and FB loads it by
    // handshake once REF has held it for the bias time. Both copies take a
    // clock only when they load.
    clock_gate word_gate (.clk (ref_clk), .enable (start), .gated_clk (word_clk));

    always_ff @(posedge word_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) word_ref <= {5'd28, 20'd838861};
        else            word_ref <= {n_int, n_frac};
    end

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) request_sync <= '0;
        else           request_sync <= {request_sync[1:0], word_request};
    end

    assign load = request_sync[2] != request_sync[1];

    clock_gate load_gate (.clk (fb_clk), .enable (load), .gated_clk (load_clk));

    always_ff @(posedge load_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            ack_fb  <= 1'b0;
            word_fb <= {5'd28, 20'd838861};
        end else begin
            word_fb <= word_ref;
            ack_fb  <= request_sync[1];
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ack_sync <= '0;
        else            ack_sync <= {ack_sync[0], ack_fb};
    end

    assign word_ack = ack_sync[1];

    // ------------------------------------------------------------ sequence
    // A REF gap before lock repeats the sequence from bias with the same word.
    sequencer control (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .start           (start || restart && bias_en && !cal_fail),
        .band_override,
        .band_code,
        .search_start,
        .search_done,
        .search_cal_fail,
        .search_band,
        .search_tap,
        .lock,
        .word_request,
        .word_ack,
        .bias_en,
        .hold            (sequence_hold),
        .pump_en         (sequence_pump_en),
        .preset,
        .tap,
        .band,
        .modulator_on,
        .run,
        .clear,
        .searching,
        .band_found,
        .cal_fail
    );

    assign {sel1, sel0} = tap;

    // ------------------------------------------------------------ band search
    band_search search (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .start       (search_start),
        .abort       (clear),
        .n_int       (word_ref[24:20]),
        .n_frac      (word_ref[19:0]),
        .count_start,
        .count_abort,
        .long_window,
        .count_done,
        .count,
        .band        (search_band),
        .tap         (search_tap),
        .done        (search_done),
        .cal_fail    (search_cal_fail)
    );

    freq_count counter (
        .ref_clk,
        .ref_rst_n,
        .fb_clk,
        .fb_rst_n,
        .start       (count_start),
        .abort       (count_abort),
        .long_window,
        .done        (count_done),
        .count
    );

    // ------------------------------------------------------------ lock
    lock_detect detector (
        .ref_clk,
        .ref_rst_n,
        .fb_clk,
        .fb_rst_n,
        .clear,
        .run,
        .miss,
        .lock,
        .loss,
        .parked,
        .restart
    );

    // With REF lost after lock the PFD is held and the pump parks on its
    // dummy, bleed included, so VCTRL stays where it was.
    assign hold    = sequence_hold || parked;
    assign pump_en = sequence_pump_en && !parked;

    // ------------------------------------------------------------ modulator
    // The modulator stays in reset, at ratio 16, until release. Its reset is
    // released from a falling-edge flop, so the word register on the falling
    // edge recovers over a whole FB cycle and the rising-edge registers over
    // the low time, rather than the short high time. That flop is reset by
    // the raw reset, which can release at any time because its input is
    // still held low by the synchronizer.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) modulator_sync <= '0;
        else           modulator_sync <= {modulator_sync[0], modulator_on};
    end

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n)    modulator_run <= 1'b0;
        else           modulator_run <= modulator_sync[1];
    end

    mash11 modulator (
        .clk       (fb_clk),
        .rst_n     (modulator_run),
        .n_int     (word_fb[24:20]),
        .n_frac    (word_fb[19:0]),
        .dither_en (1'b1),
        .p
    );

endmodule
