// ============================================================================
// clock_gate.sv  latch-and-AND clock gate of the idle blocks
// ============================================================================
`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    // The platform lists the kit's gate as dont_use so that synthesis never
    // infers one. An instance written here is kept as it stands.
    sg13g2_lgcp_1 latch (.CLK (clk), .GATE (enable), .GCLK (gated_clk));
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched <= enable;
    end

    assign gated_clk = clk && enable_latched;
`endif

endmodule
