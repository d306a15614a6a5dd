// ============================================================================
// pll_ctrl_cosim.sv  control logic with its register writes for d_cosim
// ============================================================================
`timescale 1ns / 1ps

module pll_ctrl_cosim (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       miss,
    output logic [6:0] next_edge,   // VCO phase of the next FB rising edge, mod 128
    output logic [3:0] count,       // VCO cycles in the present FB cycle, less 16
    output logic [3:0] band,
    output logic       hold,
    output logic       pump_en,
    output logic       bias_en,
    output logic       preset,
    output logic       sel1,
    output logic       sel0,
    output logic [2:0] pump_code,
    output logic       searching,
    output logic       band_found,
    output logic       lock,
    output logic       loss,
    output logic       cal_fail
);

    // ------------------------------------------------------------ settings
    // Each run's writes come from plusargs in the d_cosim sim_args, so one
    // image serves every case. A start at cycle 0 is never written.
    logic [31:0] n_int     = 32'd28;
    logic [31:0] n_frac    = 32'd838861;
    logic [31:0] pump      = 32'd3;
    logic [31:0] override  = 32'd0;     // band code + 16 forces that band
    logic [31:0] first_at  = 32'd8;     // REF cycles from reset to the first start
    logic [31:0] again_at  = 32'd0;
    logic [31:0] n_int2    = 32'd28;
    logic [31:0] n_frac2   = 32'd838861;

    initial begin
        void'($value$plusargs("n_int=%d", n_int));
        void'($value$plusargs("n_frac=%d", n_frac));
        void'($value$plusargs("pump=%d", pump));
        void'($value$plusargs("override=%d", override));
        void'($value$plusargs("first_at=%d", first_at));
        void'($value$plusargs("again_at=%d", again_at));
        void'($value$plusargs("n_int2=%d", n_int2));
        void'($value$plusargs("n_frac2=%d", n_frac2));
    end

    // ------------------------------------------------------------ writes
    logic        write;
    logic [2:0]  address;
    logic [19:0] write_data;
    logic [19:0] read_data;
    logic [31:0] cycle, offset;
    logic [3:0]  p;
    logic        second;

    always_comb begin
        second = again_at != 0 && cycle >= again_at;
        offset = cycle - (second ? again_at : first_at);
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= '0;
            write      <= 1'b0;
            address    <= '0;
            write_data <= '0;
        end else begin
            cycle <= cycle + 32'd1;
            write <= cycle >= first_at && offset < 5;
            case (offset)
                0:       begin address <= 3'd1; write_data <= 20'(second ? n_int2 : n_int); end
                1:       begin address <= 3'd2; write_data <= 20'(second ? n_frac2 : n_frac); end
                2:       begin address <= 3'd3; write_data <= 20'(override); end
                3:       begin address <= 3'd4; write_data <= 20'(pump); end
                default: begin address <= 3'd0; write_data <= 20'd1; end
            endcase
        end
    end

    pll_ctrl control (
        .ref_clk,
        .fb_clk     (fb),
        .rst_n,
        .miss,
        .write,
        .address,
        .write_data,
        .read_data,
        .bias_en,
        .hold,
        .pump_en,
        .pump_code,
        .preset,
        .sel1,
        .sel0,
        .band,
        .p,
        .searching,
        .band_found,
        .lock,
        .loss,
        .cal_fail
    );

    // ------------------------------------------------------------ divider count
    // The cycle opened by a rising edge holds 16 + P VCO cycles, P being the
    // word that stands at that edge.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            next_edge <= 7'd0;
            count     <= 4'd0;
        end else begin
            next_edge <= next_edge + 7'd16 + {3'd0, p};
            count     <= p;
        end
    end

endmodule
