// ============================================================================
// regs.sv  control and status registers
// ============================================================================
`timescale 1ns / 1ps

module regs (
    input  logic        clk,            // REF
    input  logic        rst_n,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [19:0] write_data,
    output logic [19:0] read_data,

    output logic        start,          // one REF cycle for each write of the start bit
    output logic [4:0]  n_int,
    output logic [19:0] n_frac,
    output logic [3:0]  band_code,
    output logic        band_override,
    output logic [2:0]  pump_code,

    input  logic        searching,
    input  logic        band_found,
    input  logic        lock,
    input  logic        loss,
    input  logic        cal_fail,
    input  logic [3:0]  band
);

    // ------------------------------------------------------------ addresses
    localparam logic [2:0] CONTROL  = 3'd0;
    localparam logic [2:0] RATIO    = 3'd1;
    localparam logic [2:0] FRACTION = 3'd2;
    localparam logic [2:0] BAND     = 3'd3;
    localparam logic [2:0] PUMP     = 3'd4;
    localparam logic [2:0] STATUS   = 3'd5;

    logic write_clk;

    // ------------------------------------------------------------ writes
    // The registers take a clock only with a write, and once more to end the
    // start pulse.
    clock_gate gate (.clk, .enable (write || start), .gated_clk (write_clk));

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            start         <= 1'b0;
            n_int         <= 5'd28;
            n_frac        <= 20'd838861;
            band_code     <= 4'd8;
            band_override <= 1'b0;
            pump_code     <= 3'd1;
        end else begin
            start <= write && address == CONTROL && write_data[0];
            if (write) begin
                case (address)
                    RATIO:    n_int <= write_data[4:0];
                    FRACTION: n_frac <= write_data[19:0];
                    BAND:     {band_override, band_code} <= write_data[4:0];
                    PUMP:     pump_code <= write_data[2:0];
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------ reads
    always_comb begin
        case (address)
            RATIO:    read_data = {15'd0, n_int};
            FRACTION: read_data = n_frac;
            BAND:     read_data = {15'd0, band_override, band_code};
            PUMP:     read_data = {17'd0, pump_code};
            STATUS:   read_data = {8'd0, band, 3'd0, cal_fail, loss, lock, band_found, searching};
            default:  read_data = '0;
        endcase
    end

endmodule
