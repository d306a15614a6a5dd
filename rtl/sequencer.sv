// ============================================================================
// sequencer.sv  start-up sequence from the start bit to lock
// ============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 63,     // 0.5 us at 125 MHz
    parameter int LOCK_CYCLES = 2048    // from release to cal_fail without lock
) (
    input  logic       clk,             // REF
    input  logic       rst_n,
    input  logic       start,
    input  logic       band_override,
    input  logic [3:0] band_code,

    output logic       search_start,
    input  logic       search_done,
    input  logic       search_cal_fail,
    input  logic [3:0] search_band,
    input  logic [1:0] search_tap,
    input  logic       lock,

    output logic       word_request,    // toggles once for each transfer
    input  logic       word_ack,        // REF-synchronous copy of the FB side's toggle

    output logic       bias_en,
    output logic       hold,
    output logic       pump_en,
    output logic       preset,
    output logic [1:0] tap,
    output logic [3:0] band,
    output logic       modulator_on,
    output logic       run,
    output logic       clear,
    output logic       searching,
    output logic       band_found,
    output logic       cal_fail
);

    localparam logic [1:0] TAP_MID = 2'b01;
    localparam logic [3:0] FIRST   = 4'd8;

    typedef enum logic [2:0] {IDLE, BIAS, SEARCH, LOAD, RUN, FAIL} state_t;

    state_t      state;
    logic [6:0]  cycles;
    logic [10:0] lock_wait;
    logic        locked;
    logic        override;
    logic        busy, sequence_clk;

    // ------------------------------------------------------------ clock gate
    // Idle, failed and locked, the sequence waits for a start alone. The
    // pulses of search_start and clear must still be ended.
    assign busy = start || search_start || clear
               || state == BIAS || state == SEARCH || state == LOAD || state == RUN && !locked;

    clock_gate gate (.clk, .enable (busy), .gated_clk (sequence_clk));

    // ------------------------------------------------------------ states
    always_ff @(posedge sequence_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            cycles       <= '0;
            lock_wait    <= '0;
            locked       <= 1'b0;
            override     <= 1'b0;
            search_start <= 1'b0;
            word_request <= 1'b0;
            clear        <= 1'b0;
        end else begin
            search_start <= 1'b0;
            clear        <= 1'b0;

            if (start) begin
                state    <= BIAS;
                cycles   <= 7'(BIAS_CYCLES - 1);
                override <= band_override;
                clear    <= 1'b1;
            end else begin
                case (state)
                    BIAS: begin
                        if (cycles != 7'd0) begin
                            cycles <= cycles - 7'd1;
                        end else if (override) begin
                            state        <= LOAD;
                            word_request <= !word_request;
                        end else begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    SEARCH: if (search_done) begin
                        if (search_cal_fail) begin
                            state <= FAIL;
                        end else begin
                            state        <= LOAD;
                            word_request <= !word_request;
                        end
                    end

                    LOAD: if (word_ack == word_request) begin
                        state     <= RUN;
                        lock_wait <= 11'(LOCK_CYCLES - 1);
                        locked    <= 1'b0;
                    end

                    // A loop that shows no lock in time, with a searched or a
                    // forced band, fails its calibration. A later loss of lock
                    // is reported as loss instead.
                    RUN: if (lock) begin
                        locked <= 1'b1;
                    end else if (!locked) begin
                        if (lock_wait == 11'd0) state     <= FAIL;
                        else                    lock_wait <= lock_wait - 11'd1;
                    end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------ outputs
    // The search owns the band and the preset tap from its start, and both
    // stay where it left them, so a failed calibration holds its preset.
    always_comb begin
        bias_en      = state != IDLE;
        hold         = state != RUN;
        pump_en      = state == RUN;
        preset       = state != RUN;
        tap          = state == BIAS || state == IDLE || override ? TAP_MID : search_tap;
        band         = override ? band_code : (state == BIAS || state == IDLE ? FIRST : search_band);
        modulator_on = state == RUN;
        run          = state == RUN;
        searching    = state == SEARCH || (state == BIAS && !override);
        band_found   = (state == LOAD || state == RUN) && !override;
        cal_fail     = state == FAIL;
    end

endmodule
